# Crossed corners of the clock, serialiser, delay, sampler, Vref and supply blocks

The three sign-off corners pair slow devices with heat, low supplies and high passives, and fast devices with cold, high supplies and low passives. A real die can break those pairings, so these blocks were run once at four crossed corners:

| Corner | Devices | Resistors and capacitors | Temperature | VDD | VDDQ |
|---|---|---|---|---|---|
| slow_cold | ss | high | -40 C | 1.71 V | 0.475 V |
| fast_hot_low | ff | low | 125 C | 1.71 V | 0.475 V |
| ff_passives_high | ff | high | -40 C | 1.89 V | 0.525 V |
| ss_passives_low | ss | low | 125 C | 1.71 V | 0.475 V |

Each run is a scratch copy of the block's bench deck in `bench/` with the corner's model header and the `ip/` files it needs included, one ngspice process with one thread. No block was changed, and every `ip/` file used is as in commit 5b4406b. The clock buffer has no bench of its own, so its figures come from the same run of `bench/ser8.sp`, with two added measures of the `ck1g` high and low times (10th cycle) on the serialiser's real load. One Vref LSB is 0.4 VDDQ / 63, which is 3.02 mV at 0.475 V and 3.33 mV at 0.525 V.

## Clock buffer (`bench/ser8.sp`)

The buffer's own aim is a `ck1g` high time within 8 ps of 500 ps from ss to ff. The final multiplexer of the serialiser turns that error into alternate UI widths.

| Figure | Aim | slow_cold | fast_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| ck1g high time (ps) | 492 to 508 | 498.7 | 499.7 | 502.9 | **488.3** |
| ck1g low time (ps) | 492 to 508 | 502.4 | 500.6 | 497.8 | **512.4** |
| ck1g against ck1gb (ps) | | 6.1 | -4.4 | 0.0 | 1.0 |

At ss_passives_low the high time is 11.7 ps short, which misses the 8 ps aim. The serialiser still sends every bit right there, with a crossing spread of 9.6 ps. Note that a change to the buffer's 1 GHz output stage (sized for about 75 fF) was in the work tree after these runs, so these figures hold for the committed buffer and were repeated on the new one, below.

The new cell (`heiss_clkbuf_split_1g` on the 1 GHz phase) was run at the two corners whose high time the shared-load note does not give, on the shared load: a scratch copy of `bench/ser8.sp` with both strobe generators, their 11 fF output loads and the 15 fF route on each clock net, the `ip/` files of commit 6184324 and the same two measures of the 10th cycle.

| Figure | Aim | ff_passives_high | ss_passives_low |
|---|---|---|---|
| ck1g high time (ps) | 492 to 508 | 503.4 | 494.8 |
| ck1g low time (ps) | 492 to 508 | 496.9 | 505.4 |
| ck1g against ck1gb (ps) | | 1.7 | -2.5 |
| q crossing spread (ps) | | 5.6 | 10.2 |
| errors, q and qd (of 48 each) | 0 | 0 | 0 |

The new cell meets the 8 ps aim at both. At slow_cold and fast_hot_low its high time is within 2.7 ps of 500 ps on the same load (the shared-load note's `ck_duty_ps`).

## Serialiser (`bench/ser8.sp`)

| Figure | Budget | slow_cold | fast_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| errors, q (of 48) | 0 | 0 | 0 | 0 | 0 |
| errors, qd (of 48) | 0 | 0 | 0 | 0 | 0 |
| latency (ns) | | 3.82 | 3.75 | 3.70 | 3.83 |
| q edge, 20 to 80% (ps) | | 50.1 | 46.4 | 36.0 | 57.5 |
| qd behind q (ps) | 500 | 490.6 | 501.2 | 494.6 | 506.1 |
| q crossing spread (ps) | | 9.7 | 8.0 | 5.1 | 9.6 |
| VDD current (mA) | | 0.42 | 0.48 | 0.48 | 0.46 |

The serialiser works at every crossed corner.

## Strobe delay line (`bench/delay.sp`)

| Figure | Budget | slow_cold | fast_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| range (ps) | at least 500 | 1546.9 | 719.5 | 961.7 | 942.7 |
| largest step (ps) | at most 32 | 26.7 | 20.3 | 17.3 | 26.2 |
| smallest step (ps) | at least 1 | 20.3 | 8.9 | 12.7 | 12.6 |
| rise against fall delay (ps) | | 5.8 | 6.6 | 3.8 | 6.5 |
| first pulse (ps) | 450 to 550 | 491 to 514 | 501 to 509 | 505 to 508 | 496 to 507 |
| failed measures | 0 | 0 | 0 | 0 | 0 |

The delay line meets its budget at every crossed corner. The largest step at slow_cold (26.7 ps) is 1.4 ps above the slow corner's.

## Sampler (`bench/sampler.sp`)

| Figure | Budget | slow_cold | fast_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| resolves -2, +2, -2 mV (ps) | within 500, all right | **wrong** | 302.0 | **wrong** | 414.9 |
| clock to q at 20 mV (ps) | | 352.8 | 254.6 | 213.7 | 338.6 |
| common mode 0.02 V | decides right | **no** | yes | yes | yes |
| common mode 0.28 V | decides right | **no** | yes | yes | yes |
| aperture (ps) | at most 30 | **77.3** | **45.7** | **36.3** | **64.4** |
| kickback on inn (mV) | below 1 LSB | **4.9** | **3.2** | **3.4** | **3.8** |

The sampler fails at every crossed corner. At slow_cold all three 2 mV decisions read high, so the first -2 mV decision is already wrong, which looks like an offset of more than 2 mV rather than memory, and both common-mode checks fail. At ff_passives_high the -2 mV decision after a +2 mV decision reads high, which is the same memory that the fast corner shows. At ss_passives_low the bench passes it, but `q` is still at 0.71 V on its way down when it is read 490 ps after the clock edge, so the decision after an opposite one only just resolves within half a period. The aperture and the kickback miss everywhere, as they do at the sign-off corners.

## Vref (`bench/vref.sp`)

| Figure | Budget | slow_cold | fast_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| code 0 (mV) | 0.05 VDDQ | 23.5 | 23.8 | 26.0 | 23.8 |
| code 63 (mV) | 0.45 VDDQ | 215.9 | 213.0 | 238.6 | 213.0 |
| step, smallest to largest (mV) | 1 LSB | 3.05 to 3.05 | 3.00 to 3.00 | 3.37 to 3.37 | 3.00 to 3.00 |
| settling, code 0 to 63 (ns) | within 20 | **34.7** | **34.1** | **34.7** | **34.6** |
| ripple with both samplers clocking (mV) | below 1 LSB | **7.0** | **4.1** | **6.7** | **4.9** |
| ladder current (uA) | | 27.4 | 33.5 | 30.1 | 33.7 |

The ladder's levels and steps hold at every crossed corner, within 2.4 mV of their ideal values at code 63. The settling and the kickback ripple miss at every crossed corner, as they do at the sign-off corners.

## Supply network (`bench/supply_ac.sp`)

| Figure | Budget | slow_cold | fast_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| VDDQ peak-to-peak (mV) | at most 50 | 46.1 | 48.2 | 46.1 | 48.3 |
| VSS peak-to-peak (mV) | at most 50 | 44.0 | 44.0 | 44.0 | 44.0 |
| impedance peak (ohm) | | 1.60 | 1.86 | 1.59 | 1.86 |
| at (MHz) | | 130.8 | 135.4 | 130.8 | 135.4 |
| impedance at 1 GHz (ohm) | | 0.44 | 0.49 | 0.44 | 0.48 |

The network depends on the passives corner and barely on the devices. With low passives (smaller MIM, lower damping resistance) VDDQ rises to 48.3 mV under the bench's byte pattern, 1.7 mV inside the budget. Note that this bench drives the network with ideal current steps, so it leaves out the driver's real edges and the lead ring that the lane sees.

## What failed

- Sampler: the 2 mV decision at slow_cold (offset) and at ff_passives_high (memory of the previous decision), both common-mode checks at slow_cold, the aperture (36 to 77 ps against 30) and the kickback (3.2 to 4.9 mV against one LSB) at every crossed corner.
- Vref: settling (34 to 35 ns against 20 ns) and ripple (4.1 to 7.0 mV against one LSB) at every crossed corner.
- Clock buffer: the `ck1g` high time at ss_passives_low (488.3 ps) missed the buffer's own 8 ps aim on the old 1 GHz stage, with no bit error in the serialiser; the new stage reads 494.8 ps there.

The serialiser, the delay line and the supply network meet their budgets at all four crossed corners.

## Every block at the crossed corners

The blocks that were reworked for the lane were run at the crossed corners by their own benches, and their notes hold the tables: "Predriver at the crossed corners" (also sf and fs, with the stagger code that the pull-up code would select), "Driver at the crossed corners", "Strobe receiver: read enable and matched pair", "Strobe generator: the fixed zero must look like the serialiser's data driver", "deser8 word phase" and "Clock buffer: 1 GHz phase on the shared load". No locked corner was changed. What failed, and where it stands:

| Block | Crossed corner | Miss | Where it stands |
|---|---|---|---|
| `heiss_sampler` | slow_cold | reads -2 mV high, fails the common-mode checks at 0.02 and 0.28 V | listed (`crossed_sampler`), with the read path |
| `heiss_sampler` | ff_passives_high | a decision after an opposite one is wrong | listed (`crossed_sampler`) |
| `heiss_sampler` | all four | aperture 36 to 77 ps against 30 ps, kickback 3.2 to 4.9 mV against 1 LSB | listed (`crossed_sampler`) |
| `heiss_vref` | all four | settling and ripple miss, as at the sign-off corners | listed (`crossed_vref`) |
| `heiss_dqsrx` | slow_cold, fast_hot_low | duty error -24.0 and 16.5 ps against 10 ps | listed (`crossed_dqsrx`) |
| `heiss_predrv` | slow_cold, fast_hot_low, ff_passives_high, ss_passives_low, sf_cold, fs_hot | the stagger code looked up from the pull-up code misses 200 to 250 ps, although some code lies in the window at every corner | listed (`crossed_stagger_lookup`) |
| `heiss_predrv` | ff_passives_high, fast_hot_low, sf_cold, slow_cold | a step between consecutive codes of 1.20 to 1.22 | listed (`crossed_stagger_step`) |
| `heiss_drv` | slow_cold, ff_passives_high, ss_passives_low | pin-current peak slope 1.21 to 1.26 times its mean | fixed by the split and stepped fixed legs of commit 67399ef: 1.14 to 1.20 at all four crossed corners |
| `heiss_drv` | slow_cold, fast_hot_low | tap 5 carries 8.4 to 10.6% at the codes that these corners train to | listed (`crossed_tap5_share`) |
| `heiss_clkbuf` | ss_passives_low | `ck1g` high time 488.3 ps against its own 8 ps aim (old 1 GHz stage); the serialiser still sends every bit | fixed by the wider 1 GHz stage: 494.8 ps on the shared load |

The serialiser, the delay line, the strobe generator, the deserialiser and the supply network passed at every crossed corner that they were run at.
