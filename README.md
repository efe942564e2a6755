# HEISS

HEISS (High-Efficiency Inverter driver with Staggered Segments) is the transistor-level
DQ slice of an LPDDR4X-style DRAM interface at 2 Gb/s per pin with a forwarded
differential strobe, on SKY130. The core runs at VDD = 1.8 V and the drivers at
VDDQ = 0.5 V. Each NMOS-over-NMOS driver leg is fired by one of six predriver taps
whose delays differ only by their switched load, so the legs switch in sequence over
about 225 ps while each leg's own edge stays sharp. That spreads the byte's current
step and keeps the on-die rails quiet.

This release holds every block of the data path and the ZQ calibration block in
hand-written SPICE on the kit's devices, the byte logic in SystemVerilog, a
bit-by-bit link model with the rails in Python, the channel and DRAM model, and the
lane that carries a PRBS7 write and read at 2 Gb/s through pads, package, channel and
DRAM model at the typical, slow and fast corners in CI, with the codes that the logic
trained on each corner's model. The predriver and the driver are drawn and
pass DRC, LVS and their drawn tap sequence in `signoff/drv.toml`, but the lane and the
block benches still simulate their schematics with wire estimates, so no figure below
is extracted yet (see the note on the drawn blocks not yet in the lane). With the
drawn predriver and driver the write fails at the slow corner, and its eye nearly
closes at typical, because the drawn predriver loses single-UI pulses. The driver
holds 252 MOS devices and 12 `res_high_po_0p35` gate resistors, against 641 MOS
devices and 113 `xhigh_po` resistors before, and the lane 3,277 MOS devices against
4,444. The other blocks' layout and the logic's OpenROAD flow are not built yet.

## Block diagram

```
 bench clocks ph250/ph500/ph1g --> clkbuf --+-------------------+
 d0..d7 (250 MHz words) -----------> ser8 --q,qd--> predrv --6+6 taps--> drv --> pad --+--> channel --> DRAM model
                                       stg2..stg0, emph     puc/pdc codes              |   (package,     50 ohm // 1 pF,
                                                                                       |    60 mm trace,  read source
                                  vref --------------------------> sampler x2 <--------+    package)      50 ohm, 80 ps
                                                                       ^
 q0..q7, rclk <-- deser8 (wp) <-- sampler outputs      rck, rckb <-- clkbuf <-- dly <-- dqsrx (rd_en) <-- DQS pads <-- channel x2
                                                                                           ^
 wr_en --> dqsgen x2 (ck1g, ck1gb from the one clkbuf) --> predrv x2 --> drv x2 --> DQS pads
```

VDDQ, VDD and VSS each return to the bench through 0.5 nH. The strobe pair is sent
by two strobe generators, each the serialiser's last stage between fixed levels,
through two copies of the DQ predriver and driver. One clock buffer serves the DQ
serialiser and both strobe generators. Seven neighbouring bits are bench sources that
replay the slice's measured currents with PRBS7 shifted by 16, 32, .. 112 bits.

| Block | File | Function |
|---|---|---|
| `heiss_clkbuf` | `ip/heiss_clkbuf.sp` | complementary clocks from the bench phases, and the read clocks from the delay line |
| `heiss_ser8` | `ip/heiss_ser8.sp` | 8:1 latch-mux tree, `q` and `qd` one UI later |
| `heiss_dqsgen` | `ip/heiss_dqsgen.sp` | strobe bits, 1010 at 2 Gb/s while `en` is high, with the serialiser's latency and edge |
| `heiss_predrv` | `ip/heiss_predrv.sp` | six pull-up and six pull-down taps staggered by a decoded 3-bit bank of switched MIM plates, de-emphasis on tap 5 |
| `heiss_drv` | `ip/heiss_drv.sp` | six fixed and 48 geometric trim legs per side, each trim leg in series with an enable that its code bit holds on, every leg of a tap on the tap's gate node behind one buffer and kit poly resistor, tap 5's fixed leg small for the de-emphasis weight |
| `heiss_pad` | `ip/heiss_pad.sp` | 250 fF pad metal and ESD diodes |
| `heiss_decap` | `ip/heiss_decap.sp` | damped MIM on VDDQ, MOS decoupling on VDD |
| `heiss_vref` | `ip/heiss_vref.sp` | 64-step ladder from 0.05 to 0.45 VDDQ with a two-level tap select and a MIM filter |
| `heiss_sampler` | `ip/heiss_sampler.sp` | PMOS-input StrongARM and SR latch |
| `heiss_dqsrx` | `ip/heiss_dqsrx.sp` | PMOS-input strobe receiver with a matched pair, whose outputs the read enable holds low |
| `heiss_dly` | `ip/heiss_dly.sp` | 64-code switched-capacitor strobe delay line |
| `heiss_deser8` | `ip/heiss_deser8.sp` | 1:8 latch deserialiser on the delayed strobe, with the word phase preset while `rst` is high |
| `heiss_zq` | `ip/heiss_zq.sp` | pull-up replica on the ZQ pin, pull-up over pull-down replica, each with a half-step leg, one sampler with node select and input swap against a VDDQ/2 divider |
| `heiss_dq`, `heiss_dqs` | `ip/heiss_dq.sp`, `ip/heiss_dqs.sp` | the pin and strobe-pair levels, included by the lane deck |

The deserialiser's word phase `wp2 wp1 wp0` is k in binary, where strobe edge n
(counted from the first toggling preamble edge) samples data bit n - 4 + k, so k is
the strobe path's delay in whole UIs. The first `rclk` word after the reset release
holds preamble samples.

## Results

Every figure in the table is from the schematics with their wire estimates (the drawn
blocks' own figures are under Layout). The CI run is `bash .ci/run` on a clean clone of
commit 82a1bfd on 2026-12-23, with an empty HOME, on an 8-core, 24 GB machine that no
other simulation shared. It ended SIGNOFF OPEN after 2,558 s (43 minutes) and 204 CPU-min
in all processes: every item that failed is listed in `signoff/pending`. Lane and training figures name the corner's run of the `lane` or
`train` bench in it, block figures the named bench in it. Model figures are marked as
such.

| Row | Limit | Corner | Figure | Run |
|---|---|---|---|---|
| Channel insertion loss at 1 GHz | 4.9 to 5.1 dB | typical | 5.00 dB (bench model) | `channel` |
| Strobe delay range | at least 500 ps | fast | 612 ps | `delay` |
| Largest strobe delay step | at most 32 ps | slow | 25.3 ps | `delay` |
| Smallest strobe delay step | at least 1 ps | typical, slow, fast | 11.6, 21.2, 7.5 ps | `delay` |
| PRBS7 write, errors of bits compared | 0 | typical, slow, fast | 0 of 136 at each | `lane` |
| PRBS7 read, errors of bits compared, framed against the burst's first bit | 0 | typical, slow, fast | 0 of 136 at each | `lane` |
| PRBS7 read at the codes trained after writes to addresses 8 and 9 | 0 | slow | 0 of 136 (the lane's own codes in both cases) | `lane` |
| Write eye at the DRAM-model pin, de-emphasis on | at least 110 mV, 0.6 UI | slow | 124.6 mV, 0.88 UI | `lane` |
| Write eye, de-emphasis off (printed only, `make lane-emph-off`) | | slow | 111.3 mV, 0.84 UI | `lane` of commit 3d6de0b |
| On-die VDDQ / VSS peak-to-peak, write | at most 50 mV | typical, slow, fast | 39.5 / 43.0, 38.7 / 43.2, 44.0 / 46.7 mV | `lane` |
| On-die VDDQ / VSS peak-to-peak, read | at most 50 mV | typical, slow, fast | 41.1 / 34.9, 36.5 / 31.0, 49.9 / 42.9 mV | `lane` |
| Write energy per bit of the byte | at most 10 pJ | typical | 4.51 pJ (one pin with the whole pair: 14.3 pJ) | `lane` |
| Model write eye against the lane's | within 20% | typical, slow, fast | 2.5, 1.8, 3.7% (126.4, 126.9, 125.5 mV, model) | `lane` |
| Pull-up / pull-down after training | 45 to 55 ohm | typical, slow, fast | 51.0 / 50.1, 49.3 / 49.3, 51.4 / 50.9 ohm | `train` |
| Pull-up / pull-down after training, six mismatch samples | 45 to 55 ohm | typical | 49.0 to 49.7 / 48.2 to 48.8 ohm | `train` |
| Training steps failed, model and logic | 0 | typical, slow, fast | 0 at each, and in each sample | `train` |
| Training time, model and logic | at most 4096 word clocks | typical, slow, fast | 2425, 2673, 2217 | `train` |
| Read timing margin at an estimated 1e-12 (stretch) | at least 0.3 UI | typical, slow, fast | 0.654, 0.567, 0.669 UI (model) | `train` |
| Logic bench failures, tests, unknown outputs after reset | 0, at least 5, 0 | typical | 0, 36, 0 | `logic` |
| Some stagger code within 200 to 250 ps | at least 1 code | typical, slow, fast | 2, 1, 1 codes | `predrv` |
| Largest step between stagger codes | at most 1.2 | typical, slow, fast | 1.195, 1.171, 1.197 | `predrv` |
| Predriver function check, failed measures | 1, 0 | typical, slow, fast | 1, 0 at each | `predrv` |
| Trim code 0 at fast, pull-up / pull-down | 55 to 60 ohm | fast | 58.2 / 58.6 ohm | `drv` |
| Full trim code at slow, pull-up / pull-down | at most 45 ohm | slow | 31.2 / 30.6 ohm | `drv` |
| Pin-current peak slope over its mean, rising / falling | at most 1.2 | typical, slow, fast | 1.145 / 1.191, 1.175 / 1.185, 1.190 / 1.191 | `drv` |
| Tap 5 share of the drive, pull-up / pull-down | 11 to 13% | slow | 11.63 / 11.38% | `drv` |
| Isolated 16-bit bursts at every word phase | 0 errors, 80 bits | typical, slow, fast | 0 of 80 at each | `deser8` |
| Strobe generator runt pulses, idle level | 0, within 100 mV | typical, slow, fast | 0 at each; 1.6, 1.5, 1.8 mV | `dqsgen` |
| Sampler memory, resolve time of 2 mV | right, at most 500 ps | typical, slow, fast | right at each, 377, 468, 300 ps | `sampler` |
| Sampler aperture | at most 30 ps | typical, slow, fast | **34.4, 33.6**, 27.9 ps | `sampler` |
| Sampler kickback | at most 3.1 mV | typical, slow, fast | 1.9, 1.3, 2.5 mV | `sampler` |
| Sampler offset, 3 sigma of 10 samples about the mean | at most 5 mV | typical | mean less and plus 3 sigma -21.0 and **23.2 mV** | `sampler` |
| Vref settling, ripple with both samplers clocking | at most 20 ns, 3.1 mV | typical, slow, fast | 13.6, 17.1, 11.1 ns; 2.1, 1.9, 2.6 mV | `vref` |
| Strobe receiver duty error through the channel | within 10 ps per edge | typical, slow, fast | -3.1, 7.3, -7.0 ps | `dqsrx_channel` |
| Strobe receiver offset, 3 sigma of 10 samples about the mean | at most 15 mV | typical | mean less and plus 3 sigma -12.5 and 10.2 mV | `dqsrx` |
| ZQ replica tracking of the driver | within 1.5% | typical, slow, fast | 0.20, 0.15, 0.24% | `zq` |
| ZQ compare trip against the divider, straight and swapped | within 1 mV | typical, slow, fast | -0.49, -0.51, 0.42 mV | `zq` |
| Logic flow | see `signoff/pending` | | not built yet | |

The items in `signoff/pending` are the sampler's aperture and offset, the whole strobe
path's duty error at slow, the crossed corners, the lane's CPU time, the drawn blocks
not yet in the lane, and the parts of later releases. The three
planted faults (the delay line's coarse bit order, a driver whose upper trim legs take
their enable from the last code bit, and a ZQ time-out counter that is cleared at every
compare) were each caught in the same run. The trained codes at typical, slow and fast
were trim 17/18, 33/33 and 4/5, stagger 4 (267 ps), 0 (220 ps) and 7 (312 ps), Vref 31,
30 and 31, and delay code 31, 23 and 28 with word phase 3, 4 and 2. At the slow corner
the two trainings after writes to addresses 8 and 9 gave the same codes as the lane's
own. The model's rails at
the plan's neighbour shifts were 41.9 / 44.3, 40.1 / 44.3 and 50.7 / 53.2 mV over the
write, and at the worst alignment of the neighbours 74.8 / 73.2, 70.7 / 69.4 and
88.0 / 88.5 mV, so the plan's shifts do not hold the worst byte pattern; these are the
training bench's model figures in the same run.

Every leg gate of the series-enable driver switches on each edge, so the predriver now
takes most of a DQ path's write energy. With the serialiser, predriver and driver each
on a meter of its own in a scratch copy of that run's typical slice record, one DQ
path drew 3.13 pJ a bit over the PRBS7 period: 1.97 pJ (63%) in the predriver, 0.41 pJ
(13%) in the driver's tap buffers, 0.65 pJ (21%) from VDDQ through the legs and
0.09 pJ (3%) in the serialiser, with 0.36 pJ a bit more in the clock buffer. The lane
itself does not print this split yet (`signoff/pending`).

The write and read eyes of the typical and slow corners' lanes in that run are plotted
in `doc/eyes_typical.png` and `doc/eyes_slow.png`, made by `model/plot_eyes.py` from the
run's records.

The lane ran at its reference settings (10 ps maximum step, reltol 1e-3, no bypass,
KLU from the ramped start) and took 37.0, 44.5 and 46.1 CPU-min at typical, slow and
fast with its training, with 2.60 GB in its largest ngspice process, against the plan's
45 CPU-min a corner and 2.5 GB a process. Its write and read transients took 14.4 and
16.2, 11.0 and 27.0, and 19.6 and 19.4 CPU-min. The slow read lost its time step at
81 ns under the first rung and ran under the second, and its figure holds both
attempts. The training bench took 2.7, 2.7 and 3.3 CPU-min against 5. The CI run of
commit c4f671a, on the same kind of machine shared with two other simulations, took
82.1, 76.4 and 104.5 CPU-min for the lane and 7.5, 7.4 and 9.2 for the training bench,
about twice as much on the same circuits. The note on the lane's run time has the split and the levers
that are left. The de-emphasis-off write runs only in `make lane-emph-off`. On a
clean clone of commit 3d6de0b (`make lane-emph-off`, the slow corner) it gave a write
eye of 111.3 mV and 0.84 UI with de-emphasis off, against 124.6 mV and 0.88 UI with it
on in the same run (equal to the CI run's), and the lane took 100.4 CPU-min with the
second write and slice record.

The channel's own ceiling, from `make ceiling` (an ideal 50 ohm driver at the slow
corner's VDDQ of 0.475 V), is 128.2 mV on PRBS7 and 121.1 mV for any data with sharp
edges, and 116.7 and 107.8 mV with a 225 ps ramp, or 127.2 and 122.0 mV with the ramp
and a de-emphasis weight of 0.12 (see the note on the channel ceiling).

Block benches in `bench/` print each block's own figures. Their results at the three
corners and at the crossed corners are in the design notes under `doc/notes/`, each
naming the deck that gave it.

## Layout

The predriver and the driver are drawn by `layout/heiss_predrv.py` and
`layout/heiss_drv.py` with `klayout.db`, on the primitives in `layout/devices.py`
(transistors with their fingers, contacts and junctions, taps, MIM units, poly
resistors with their heads, vias and labels). Each script reads every size from its
block's schematic, so a resize needs only `make layout`, which writes the GDS to
`build/gds/`. `make layout-plots` draws `doc/layout_predrv.png` and
`doc/layout_drv.png` from that GDS with `layout/plot.py`.

Transistors stand in an n row on a vss rail and a p row on a vdd rail, with the
block's wells and substrate tied along both rails. Each group of cells (a tap, the
front end, the decoders, a driver tap's buffer and legs) has its own channel of met1
tracks between the rows, reached by one met2 column a terminal. A net that leaves its
group runs on a bus below the n rail or above the p rails. In the predriver every tap
uses the same eleven slots, its MIM units hang below the n row on one met3 bottom
plate, and each switched plate runs on met4 straight to its two switches, so the tap
nodes stay short and alike from tap to tap. In the driver each tap's buffer, gate
resistors and nine legs stand together, so a tap's gate node runs only along its own
legs. The pull-down block is mirrored under the pull-up block, and their pad buses
(met3 and met4, 1.5 um) face each other.

`signoff run signoff/drv.toml` checks both blocks with the kit's KLayout deck and
Magic's full rules, runs LVS and the capacitance extraction, and judges the tap
sequence of the drawn predriver firing the drawn driver into 50 ohm (`bench/drawn.sp`,
trim code 24, the stagger code nearest 225 ps, the furthest of its four sequences).
LVS compares each layout with its schematic less the wire-estimate capacitors, which
the drawn wires replace (`layout/lvs_netlist.py`, written to `build/lvs/` by
`make layout`). `signoff extract signoff/drv.toml CELL` writes one block's extracted
netlist to `build/extracted/`, and `make extracted` writes both with their parallel
fingers and units merged into one instance each (`layout/merge_parallel.py`), which
brings them back to the schematic's device count for the lane.

### Layout results

`signoff run signoff/drv.toml` in the CI run of a clean clone of commit e908eaa ended SIGNOFF PASS.
DRC, LVS, extraction, the lock, the layout fault (a slot-table slip caught by LVS) and
the drawn sequence row at all three corners passed. The figures are extracted.
The kit's KLayout deck that this run uses has no rule for the implant's 0.125 um
enclosure of diffusion and tap, nor for npc's 0.1 um enclosure of a poly contact
outside `areaid:core`. The unit test `tests/test_layout_mos.py` checks the implant
round the diffusion, npc round the gate's poly contacts and the grid on the drawn
transistor at every finger width from 0.42 to 3 um; nothing checks the tap strips'
implant.

| Block | Area | Wire capacitance | Picture |
|---|---|---|---|
| `heiss_predrv` | 39785 um2 | 2907 fF | `doc/layout_predrv.png` |
| `heiss_drv` | 29925 um2 | 1996 fF | `doc/layout_drv.png` |

| Corner | `drawn_tap_sequence` (200 to 250 ps) |
|---|---|
| typical | 242.0 ps |
| slow | 238.2 ps |
| fast | 209.5 ps |

## Running it

The project needs `signoff`, the sign-off command installed on this machine, with
ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending` with its reason.

This installs the Python packages and runs the tests, which is the test command that
CI calls:

    make setup test

`make test` runs the unit tests (`pytest`), builds the drawn blocks (`make layout`),
and then runs `signoff run signoff/drv.toml` and `signoff run signoff/heiss.toml`
whole, at the typical, slow and fast corners, the lane included. While you design,
`make lane` runs the lane at the typical corner alone and leaves its run folder in
`build/signoff/heiss.sim.lane/spec/lane/typical/`, `make train` runs the training
bench there, `make logic` the logic's cocotb cases, `make rtl` the SystemVerilog's
lint, synthesis and reset test, and `make ceiling` measures the channel's own limit
with an ideal 50 ohm driver. `make lane-emph-off` runs the lane at the slow corner
with a second write and slice record with de-emphasis off, whose figures carry the
`_emph_off` names beside the `_emph_on` ones. The Python packages are numpy, scipy, numba, matplotlib,
pytest and cocotb (with Icarus 13 on the PATH).

The lane reads five settings from the environment, each with the default that CI
uses: `HEISS_LANE_MAX_STEP` (10 ps), `HEISS_LANE_RELTOL` (1e-3), `HEISS_LANE_BYPASS`
(0), `HEISS_LANE_METHOD` (gear) and `HEISS_LANE_SOLVER` (klu). These defaults are
the reference settings. The lane's transients and records start from an operating
point with every block held at 0 V behind its meter, whose source lets the block up
to its rail over 0.2 ns. KLU's time step on these decks is fragile, so a deck that
loses its time step at any time reruns at the next rung of a fixed ladder (KLU from a 0.05 ps
first step with a 1 Gohm shunt on every node, KLU from a 1 ps first step, then Sparse),
and the lane log names the rung that ran (see the note on the lane's cold start). A
relaxed setting is used only where a run at typical holds every rail and eye figure
within 2 mV of them, and none has so far (see the note on the lane's run time).
`HEISS_LANE_EMPH_OFF=1` adds the write with de-emphasis off (0 in CI).
`HEISS_LANE_WORDS` shortens the compared bursts for a quick look, and a run with it
proves nothing.

## Training on the model

The `train` bench (`bench/lane.py train`) runs once per corner and per mismatch
sample. It characterises the blocks in short ngspice decks at that corner
(`bench/train_blocks.py`): the ZQ block's replicas and the driver at every trim code
with the ZQ sampler's trip points, all in one deck so that they share one mismatch
draw (`bench/zq_decks.py`), the Vref of every code, the strobe path's delay at nine
codes, the read sampler's offset and aperture, and the read channel's transfer. These
become the corner's link model (`model/link.py`). The byte logic (`rtl/`) then runs in
Icarus under cocotb against that model (`tests/logic/train_case.py`): the ZQ search
answers from the model's compares, the read centring from its bit-by-bit read
stream, and the word phase search from bursts of PRBS7 from the seed that the
model's strobe path delay frames. The logic takes no strobe path figure from the
model: it centres the passing window in delay codes and finds the word phase by
reading. With the trained codes, one more deck records the write path's edges and
supply currents for the model's write eye and rails (`bench/train_write.py`,
`model/write.py`), and one deck gives the tap sequence at the trained stagger code.

The bench prints the trained codes, the transistor driver's impedance at them
(`pu_ohm`, `pd_ohm`, from the same deck as the replicas), `training_failures`,
`training_clocks`, the model's write eye and rails (at the plan's neighbour shifts and
at the worst alignment of the neighbours), and `read_margin_ui`, the read timing
margin at an estimated 1e-12 error rate from a dual-Dirac bathtub, with the jitter and
noise that it assumes printed beside it (`read_margin_*`). The `lane` bench adds
`eye_model_error_pct`, the model's write eye height against the transistor lane's.

The logic's own bench (`bench/logic.py`, `make logic`) runs the cocotb cases of
`tests/logic/` against the committed corner models in `tests/cases/`, which
`make model-cases` regenerates (`model/cases.py`): training at each corner's model, a
low VDDQ where calibration cannot reach its window, the other code end, the ZQ
counter expiring, a closed read eye, the eye's failing gap at 16 phases across the
delay range, training at the slow corner after other values were written to the
unused addresses 8 and 9, strobe paths one, two and three UI longer than the model's,
isolated 16-bit bursts through the FIFO at every word phase, the write gearbox, and
the reset test in Icarus. The logic is described in `doc/logic.md`.

## How the lane works

The `lane` bench (`bench/lane.py lane`) runs once per corner. It first trains the
slice exactly as the `train` bench does (see the next section) and takes the codes
that the logic found on the corner's model: trim, stagger, Vref, delay and word
phase. A record of the read termination at those codes gives the read eye at the pad
for the plots and the termination current that the neighbours replay. A record of
the DQ write path alone on ideal die rails, in the run's own de-emphasis mode, gives
the currents that the neighbours replay.

The lane then runs two transients, each with every block of the data path in
transistors. The write transient carries two start-up words and the 136-bit PRBS7
burst, and runs until the last bit has reached the DRAM-model pin, plus one UI and a
2 ns margin. The read transient starts two words before the end of the write, so the
turnaround (`wr_en` falls, `odt_en` rises at least 4 ns before the DRAM's preamble,
`rd_en` opens the strobe receiver in the static preamble) lies inside it, and then
takes the DRAM's 136-bit burst with a one-cycle postamble. The write with
de-emphasis off, and its own slice record, run only from `make lane-emph-off`, never
in CI.

At the slow corner the lane trains the logic twice more on the same model, after
writing the unused addresses 8 and 9 with 517 and 1292 (the typical corner's strobe
path fit in 12.4 fixed point) in one case and with 640 and 1024 in the other, and the
codes of each case are logged. Training must not depend on them. A case whose codes
equal the lane's own takes the lane's own read transient, and one whose codes equal
the earlier case's takes that case's read. Any other case gets a read transient of its
own (`read_other_typical`, `read_other_reset`) at its codes, on the lane's read
timeline and with the neighbour tables that the lane's own slice record and
termination record give. A case whose training flags a failed step still reads at
the codes that it left. The lane prints the worse case's errors and its bits compared
(`read_errors_other_registers`, `read_bits_other_registers`), and for each case its
errors, best offset, failed training steps, delay code and word phase (for example
`read_errors_other_typical`, `delay_code_other_typical`, `word_phase_other_typical`).
The rows `read_other_registers` and `bits_read_other_registers` of
`signoff/heiss.toml` hold the first two at slow, and the other corners print none of
these.

The bench passes the extra writes to `tests/logic/train_case.py` in
`HEISS_REGISTER_WRITES`, a JSON list of address and value pairs, which writes each
register before training starts and logs what it reads back. Never set the variable yourself. The
cocotb runner lets the caller's environment override the bench's, so the training
stops with an error when it is already set.

Every corner runs at once under signoff, beside the ZQ, sampler and training decks
of the other benches, so a whole-lane transient starts only where memory allows. Its
expected peak is the largest that a whole-lane transient of the same run has
reached, or before one has finished, 300 MB and 0.75 MB for each MOS device of its
deck. When it is due to start, the memory that the kernel reports free
(`MemAvailable`) must hold that peak, the part of their peaks that lane transients
already started have not taken yet, and a 4 GB reserve for the other benches. A
corner that already runs a transient also leaves room for a pair to every corner
that runs none yet. A transient that does not fit waits and logs what it waits for,
and one that could never fit this machine stops the lane with an error. The lane
logs the MOS devices, `xhigh_po` and other resistors of each block of every
transient's deck before it runs.

The bench clocks, data and controls come from the die's own logic in the product, so
their sources return to die VSS. The DRAM's sources return to bench ground.

The package leads are 0.5 nH each, with a 0.1 ohm DC resistance and a skin branch
(0.05 nH in parallel with 0.5 ohm). Seven neighbours replay the slice with PRBS7
shifted by 16, 32, .. 112 bits, summed into one source each: the pin current from die
VDDQ to bench ground, the rest of the VDDQ current from die VDDQ to die VSS, the
termination current on reads from bench ground into die VSS, and the core current
(serialiser, predriver and, on reads, receiver) from die VDD to die VSS. The idle
replay starts from a word after ODT has settled. Where the replay changes from one
stretch of the record to another, it cross-fades over 1 ns, so that seven neighbours
never step their current together. The sources are grid tables under
gear integration, which set no breakpoints and do not ring. A short deck replays the
same tables as PWL sources under the trapezoidal rule on the bare supply network,
and the lane prints the largest difference (`neighbour_source_diff_mv`). The lane
stops with an error when the mean current through the package leads differs from the
sum of all pin currents by more than 2%, or when a neighbour source's mean differs
from the slice's own.

The write eye is measured at the DRAM-model pin over every bit of the write burst,
with the height taken at the best phase and the width as the open span at the
decision threshold. The width at 110 mV is printed beside it. The eye must fold
every compared bit: the lane prints the folded count (`write_eye_bits`) beside
`write_bits` and stops with an error where they differ. Read bits are the
deserialiser words taken 100 ps before `rclk` rises, framed against the burst's first
bit with no slip search. The first `rclk` word after the reset release holds preamble
samples, so burst bit 0 must be received bit 8, and every bit of the burst is compared
from there (`read_errors` of `read_bits`). A bit that never arrives counts as an
error. The offset from that frame with the fewest errors, searched over 40 bits, is
logged and printed as `read_best_offset` (bits late, 0 when the frame is right) with
its errors (`read_best_offset_errors`). It gates nothing and only makes a misframed
read easy to read. Rail noise is the
peak-to-peak of on-die VDDQ and VSS against bench ground, the worse of two windows.
The write's runs from 15 ns through the end of the burst, where `wr_en` falls and
the neighbours leave the burst, to `odt_en` rising. The read's runs from 15 ns,
before `wr_en` falls, through the turnaround and the read burst to the end of the
postamble. Each transient's blocks power up over its first 0.2 ns, which rings the
die against the leads at about 130 MHz, so the neighbours fade in linearly over the first
8 ns (about one period of that ring) and no rail window opens before 15 ns. Write
energy is the byte's: eight DQ write paths, the strobe pair and the clock buffer from VDD and VDDQ over one PRBS7 period, per bit
of the byte's 16 Gb/s (`write_energy_pj`). One DQ path with the whole pair and clock
buffer charged to it is printed beside it (`write_energy_pin_pj`). Each transient's
CPU time and peak memory are printed too.

Note that ngspice devices are silent in a transient, so a short run proves no low
error rate: the lane gives the count of bits compared.
