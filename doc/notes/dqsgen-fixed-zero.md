# Strobe generator: the fixed zero must look like the serialiser's data driver

`heiss_dqsgen` is the serialiser's 1 GHz stage with fixed data. The multiplexer sends the enable while `ck1g` is low and a fixed zero while `ck1g` is high, so with `en` high `q` carries 1010 at 2 Gb/s and with `en` low it stays low. The enable passes a latch open while `ck1g` is low and then one open while `ck1g` is high. The multiplexer input therefore changes only just after a rising `ck1g`, while the fixed zero is sent, and a first latch caught by an edge of `en` has half a period to settle. A third latch holds the enable one UI longer for `qd`. The multiplexers and output inverters are the serialiser's (`heiss_ser8_outmux`), and the cell has 43 MOS devices. The complement strobe is the same cell with `ck1g` and `ck1gb` swapped.

| Port | Direction | Function |
|---|---|---|
| `en` | in | `wr_en`, asynchronous to the clocks |
| `ck1g`, `ck1gb` | in | 1 GHz clocks from `heiss_clkbuf`, swapped for the complement strobe |
| `q` | out | 1010 at 2 Gb/s while `en` is high, low otherwise, to the predriver's `din` |
| `qd` | out | `q` one UI later, to the predriver's `dind` |
| `vdd`, `vss` | supply | core supply |

## Failures met on the way

Two cheaper zeros were tried first, in scratch runs of `bench/dqsgen.sp` at typical with the original clock buffer. A single 1.05 um PMOS from `vdd` to the multiplexer node, switched by the clock, left `q` rising 8.6 ps early and falling 3.6 ps late, so its duty error was 16.6 ps against 4.3 ps for the serialiser. The multiplexer node had lost the junctions and the clock feedthrough of the missing pass devices. Pass gates tied straight to `vdd` made `q` fall 27 ps early (`skew_t_fall_ps` = -27.3), because the node then charged without the data driver's series PMOS.

The zero now comes through a full pass gate from a node held at `vdd` by an always-on 2.1 um PMOS, as the serialiser's data driver holds it. The two multiplexers send the zero in opposite half periods, so they share that PMOS.

## Figures

Figures from `bench/dqsgen.sp`, run as scratch decks with the corner headers (`dqsgen` is not yet listed in `signoff/heiss.toml`). Skews are the mean of four edges of the strobe generator against the serialiser edge that it stands for. The complement rises where the serialiser falls. Edges are 20-80%, and the duty error is the high time less 500 ps. Each output carries 11 fF (the predriver input and its wire).

| Figure | typical | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|---|
| skew_t_rise_ps | -1.2 | -2.3 | -0.68 | -0.84 | -1.8 |
| skew_t_fall_ps | -1.5 | -1.9 | -1.1 | -1.6 | -1.7 |
| skew_c_rise_ps | -3.4 | -5.1 | -2.8 | -3.4 | -7.1 |
| skew_c_fall_ps | 1.8 | 2.1 | 2.2 | 2.0 | 4.7 |
| skew_qd_t_ps | -1.1 | -2.0 | -0.66 | -0.91 | -1.7 |
| skew_qd_c_ps | 0.74 | 0.90 | 0.94 | 0.99 | 3.5 |
| q_rise_ps | 48.5 | 61.7 | 40.4 | 60.6 | 50.1 |
| q_fall_ps | 39.6 | 54.2 | 30.9 | 44.5 | 41.3 |
| qs_rise_ps | 48.2 | 61.3 | 40.1 | 60.2 | 49.8 |
| qs_fall_ps | 39.3 | 53.8 | 30.8 | 44.3 | 41.0 |
| duty_t_ps | 1.9 | 11.7 | -2.1 | -4.8 | 8.3 |
| duty_c_ps | 2.9 | -4.2 | 6.6 | 9.5 | 3.7 |
| duty_ser_ps | 2.3 | 11.4 | -1.6 | -4.0 | 8.1 |
| runt_pulses | 0 | 0 | 0 | 0 | 0 |
| idle_low_v | 0.002 | 0.002 | 0.002 | 0.001 | 0.002 |
| ivdd_gen_ma | 0.17 | 0.17 | 0.17 | 0.16 | 0.17 |

The true strobe stays within 2.3 ps of the serialiser on both edges at all five corners, and its duty error follows the serialiser's own within 0.8 ps. The complement strobe is timed by the other clock phase, so it carries the difference between the `ck1g` and `ck1gb` edges, up to 7.1 ps at fast_hot_low. No runt appeared on `q` or `qd` of either copy over six asynchronous edges of `en`, and `q` and `qd` stayed below 2 mV with `en` low. The slow corner's duty error of about 11 ps is the serialiser's own on these clocks, and it is not changed by the strobe generator.

The previous strobe path used one `heiss_ser8` and one `heiss_clkbuf` per strobe copy (376 MOS devices each). The two `heiss_dqsgen` copies have 86.
