# Byte logic

The byte logic is synthesisable SystemVerilog on the 125 MHz word clock `clk`. It trains the slice once after you write `start`, holds the codes that the analog blocks use, and moves write and read data between 16-bit words per pin and the serialiser and deserialiser. The top module is `heiss_logic` in `rtl/heiss_logic.sv`, and every module is in a file of its own name.

| Module | Function |
|---|---|
| `heiss_logic` | top, reset release, write pattern and `wr_en` |
| `heiss_regs` | register block |
| `heiss_sequencer` | training steps, `seq_timeout`, `clocks` and the status bits |
| `heiss_zq_search` | shift-register impedance search, `zq_timeout` |
| `heiss_stagger_table` | stagger code from the pull-up code |
| `heiss_read_centring` | strobe delay and Vref sweeps, word phase |
| `heiss_prbs7_gen` | PRBS7 (x^7 + x^6 + 1), 16 bits a clock |
| `heiss_prbs7_check` | self-synchronising PRBS7 checker, one per pin |
| `heiss_gearbox` | 16:8 stage into the 250 MHz serialiser clock |
| `heiss_read_enable` | `odt_en`, `rd_en` and `deser_rst` for bursts and training |
| `heiss_read_fifo` | 8:16 stage and FIFO from `rclk` into `clk` |

## Ports

Pin p of a bus is the slice `[16p+15:16p]` of a 128-bit bus or `[8p+7:8p]` of a 64-bit bus, with the lowest bit first on the wire.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| `clk` | in | 1 | | 125 MHz word clock |
| `clk250` | in | 1 | | 250 MHz gearbox clock, rising edges aligned with those of `clk` |
| `rst_n` | in | 1 | | reset, asserted low asynchronously |
| `reg_addr` | in | 5 | `clk` | register address |
| `reg_wdata` | in | 16 | `clk` | register write data |
| `reg_write` | in | 1 | `clk` | write strobe, one clock |
| `reg_rdata` | out | 16 | `clk` | register at `reg_addr`, combinational |
| `wr_data` | in | 128 | `clk` | write word, 16 bits a pin |
| `wr_valid` | in | 1 | `clk` | `wr_data` is sent this clock |
| `ser_d` | out | 64 | `clk250` | serialiser inputs, `ser_d[8p]` to `d0` |
| `wr_en` | out | 1 | `clk` | predriver and strobe generator enable |
| `odt_en` | out | 1 | `clk` | read termination |
| `emph` | out | 1 | `clk` | de-emphasis on tap 5 |
| `puc`, `pdc` | out | 48 each | `clk` | thermometer trim codes, code n sets the n low bits |
| `stg` | out | 3 | `clk` | stagger code |
| `zq_sel` | out | 1 | `clk` | ZQ node, 0 for the ZQ pin, 1 for the internal node |
| `zq_swap` | out | 1 | `clk` | ZQ sampler inputs exchanged |
| `zq_clk` | out | 1 | `clk` | ZQ sampler clock |
| `zq_cmp` | in | 1 | none | ZQ sampler decision |
| `vref_code` | out | 6 | `clk` | Vref ladder code |
| `dly_code` | out | 6 | `clk` | strobe delay code |
| `wp` | out | 3 | `clk` | deserialiser word phase k |
| `deser_rst` | out | 1 | `clk` | holds the deserialiser dividers |
| `rd_en` | out | 1 | `clk` | strobe receiver enable |
| `read_request` | out | 1 | `clk` | training asks for one DRAM read burst, one clock |
| `rd_burst` | in | 1 | `clk` | read request for one 16-bit burst, one clock, also the answer to `read_request` |
| `rclk` | in | 1 | | pin 0's deserialiser word clock |
| `rq` | in | 64 | `rclk` | deserialiser words, `rq[8p]` from `q0` |
| `rd_data` | out | 128 | `clk` | read word, 16 bits a pin, lowest bit received first |
| `rd_valid` | out | 1 | `clk` | `rd_data` holds a word this clock |
| `train_done` | out | 1 | `clk` | training has ended, pass or fail |
| `train_fail` | out | 1 | `clk` | training ended in a counted failure |

## Registers

Registers are 16 bits wide. You write one with `reg_addr`, `reg_wdata` and a one-clock `reg_write`, and `reg_rdata` shows the register at `reg_addr` at any time. Every write is ignored while training runs, so codes change only while the slice is idle. Unused bits and addresses 8, 9 and 22 to 31 read as 0, and writes to those addresses are ignored.

| Address | Name | Reset | Access | Function |
|---|---|---|---|---|
| 0 | `control` | 0 | read, write | bit 0 `start` (reads 0), bit 1 `emph`, bit 2 `skip_zq`, bit 3 `skip_centring`, bit 4 `pattern` |
| 1 | `status` | 0 | read | bit 0 done, bit 1 fail, bit 2 `zq_fail`, bit 3 `zq_timeout`, bit 4 `centring_fail`, bit 5 `sequencer_timeout` |
| 2 | `pu_code` | 24 | read, write | pull-up trim code 0 to 48, a larger value is stored as 48 |
| 3 | `pd_code` | 24 | read, write | pull-down trim code 0 to 48, a larger value is stored as 48 |
| 4 | `stagger` | 3 | read, write | stagger code 0 to 7 |
| 5 | `vref` | 31 | read, write | Vref code 0 to 63 |
| 6 | `delay` | 0 | read, write | strobe delay code 0 to 63 |
| 7 | `word_phase` | 0 | read, write | word phase 0 to 4, a larger value is stored as 4 |
| 10 | `clocks` | 0 | read | word clocks of the last training, saturating at 65535 |
| 11 to 17 | `stagger_limit0` to `stagger_limit6` | 11, 16, 21, 26, 31, 36, 41 | read, write | pull-up code thresholds of the stagger table, non-decreasing |
| 18 | `vref_start` | 16 | read, write | Vref code of the first delay sweep, 0 to 63 |
| 19 | `zq_timeout` | 1024 | read, write | ZQ limit in word clocks |
| 20 | `seq_timeout` | 3500 | read, write | training limit in word clocks |
| 21 | `read_latency` | 2 | read, write | word clocks from `rd_burst` to `rd_en`, 0 to 15 |

Before you start training, write the limits of the model stagger table, 8, 12, 16, 20, 24, 28 and 32. The reset limits are an earlier driver's and give other stagger codes.

## Training

To train the slice you write the seven stagger limits and `vref_start`, and then write `control` with bit 0 set. The `emph`, `skip_zq` and `skip_centring` bits written with `start` apply to that run, because training begins on the clock after the write. Training then runs the steps below and ends with `train_done` high. `train_fail` rises with `train_done` when the run ended in a counted failure, and both stay until the next `start`. A passing run loads its codes into the registers, and the outputs follow the registers from then on.

| Step | Word clocks | Skipped by |
|---|---|---|
| 1. ZQ calibration | 4 a compare, one compare more than the code found in each of four searches | `skip_zq` |
| 2. Stagger lookup | 1 | |
| 3. Read centring | 9 a point over 192 points, 65 to analyse each delay sweep and 64 the Vref sweep, so about 1950, and 576 more for each sweep that is retried | `skip_centring` |
| 4. Word phase | 16, then 34 a burst over five bursts, for each window tried | `skip_centring` |

The `clocks` register counts the word clocks from `start` to `train_done`. In the logic bench, training on the typical, slow and fast corner models takes 2425, 2673 and 2217 clocks.

### ZQ calibration

Four searches run in turn:

| Search | `zq_sel` | `zq_swap` | Code searched | Other code |
|---|---|---|---|---|
| pull-up straight | 0 | 0 | `puc` | `pdc` at `pd_code` |
| pull-up swapped | 0 | 1 | `puc` | `pdc` at `pd_code` |
| pull-down straight | 1 | 0 | `pdc` | `puc` at the calibrated pull-up |
| pull-down swapped | 1 | 1 | `pdc` | `puc` at the calibrated pull-up |

Each search starts at code 0, the weak end, and the thermometer code is a shift register that shifts a one in for a stronger code. A compare takes 4 word clocks. The code is set at the start of the first clock, `zq_clk` is high for the second, and `zq_cmp` passes a two-flop synchroniser and is taken at the end of the fourth. The sampler must therefore decide within 8 ns of the `zq_clk` rising edge. With `zq_swap` low, `zq_cmp` is 1 when the selected node is above VDDQ/2. The pull-up asks for a stronger code while its node is below VDDQ/2, and the pull-down while its node is above.

A search stops at the first compare that asks for a weaker code and keeps the code at which it stopped. The two codes of a pair are averaged, and a mean that ends in .5 is rounded up to the stronger code. The pull-up mean is loaded before the pull-down searches begin.

ZQ calibration fails in three cases:

| Case | Status bit | Result |
|---|---|---|
| code 0 asks for a weaker code | `zq_fail` | codes 24 and 24 restored, training stops |
| code 48 asks for a stronger code | `zq_fail` | codes 24 and 24 restored, training stops |
| `zq_timeout` word clocks pass before the fourth search ends | `zq_timeout` | codes 24 and 24 restored, training stops |

The `zq_timeout` counter runs over all four searches. A search that reaches code 48 takes 196 clocks, so the reset limit of 1024 covers four whole searches.

The codes hold 45 to 55 ohm only near the temperature and supplies at which they were trained. Run ZQ calibration again (`start` with `skip_centring`) after either has moved.

### Stagger lookup

The stagger code is the number of limits that lie above the pull-up code, counting `stagger_limit0` to `stagger_limit6`. A die that trains to a low pull-up code is fast and gets a high stagger code. The lookup uses `pu_code` as it stands, so it also runs when `skip_zq` is set.

### Read centring

During read centring `odt_en` and `rd_en` are high and `deser_rst` is low, and the DRAM must stream PRBS7 on every pin with `rclk` running. Each point sets a code, lets 5 words pass on `rd_valid`, and checks the next 4 words of all eight pins with `heiss_prbs7_check`. Two of the 5 words are for settling. The other 3 are the words already in the read path when the code changes (the 8:16 pairing, the FIFO's pointer synchroniser and its output register), which were sampled at the old code. A point passes when no pin shows an error.

The checker tests every bit against bits 6 and 7 before it in the received stream, so it needs no alignment. It skips the first 7 bits after each restart. It also counts a seventh zero in a row as an error. A stuck-low sampler sends the all-zero state of the recursion, and the recursion alone would pass it.

Centring runs three sweeps:

1. The strobe delay is swept from code 0 to 63 at `vref_start`.
2. Vref is swept from code 0 to 63 at the delay found in sweep 1. The longest run of passing Vref codes is kept, and its centre is rounded up when it ends in .5.
3. The strobe delay is swept once more at the Vref found in sweep 2, and its result is final.

A delay sweep is analysed in code space, one code a clock. Each run of passing codes is a window. A window with a failing code on both sides is whole, and one that reaches code 0 or code 63 is cut by the range end. Windows shorter than 4 codes are ignored. The whole window whose centre lies nearest the middle of the range is taken, or, where no whole window remains, the longest cut one. Its centre is the lower code of the middle pair when it has an even number of codes. The first sweep's window sets the delay for the Vref sweep. The third sweep's window is framed as below, and its centre becomes the delay result.

A sweep with fewer than 8 passing codes is run once more. A second such sweep sets `centring_fail`, leaves the Vref, delay and word phase registers unchanged and ends training.

Note that the delay range spans only about 1.25 UI at the fast corner, so a die there can see its passing window cut by both range ends. Centring then takes the middle of the longer part, which keeps at least half that part's width to either edge of the eye but can lie up to about 60 ps from the eye's centre.

### Word phase

The word phase is the strobe path's delay in whole UIs at the chosen delay code, which the logic finds by reading. The receiver closes, and after 16 clocks the logic asks for one read burst at each word phase from 0 to 4 in turn. For each burst it asserts `read_request` for one clock with `wp` at the trial phase. You must answer each request with `rd_burst`, issue the DRAM read so that its static preamble covers the receiver's opening as for any read (see Reads), and have the DRAM send PRBS7 from the all-ones seed on every pin, pin p 16p bits ahead of pin 0. Within 32 clocks of the request, the first word on `rd_data` must equal the first 16 bits of each pin's sequence. Any seven consecutive PRBS7 bits are unique, so a phase that frames the burst one bit or more early or late never matches.

Exactly one matching phase ends centring with that phase in the word phase register. When no phase matches, the strobe path lies outside word phases 0 to 4 at that code, so the window is set aside and the next window by the order above is framed. Centring fails when no window is left or when more than one phase matches.

### Sequencer time-out

`seq_timeout` limits the whole run. When `clocks` reaches it before the last step ends, the running step is stopped, `sequencer_timeout` is set and training ends with `train_fail`. Registers keep the values they held, because a step loads its codes only when it completes.

## Writes

A word on `wr_data` is sent when `wr_valid` is high. The gearbox takes it on that clock edge and sends the low byte of each pin on `ser_d` from half a clock later and the high byte one `clk250` period after that. `wr_en` rises on the edge that takes the first word and falls two clocks after the edge that takes the last, which covers the gearbox's offset and the serialiser's latency. Words are not sent while training runs, because the receiver is open and terminated then.

With `pattern` set in `control`, the logic sends PRBS7 continuously, and `wr_data` is ignored. Pin p then runs 16p bits ahead of pin 0, as the DRAM model's read stream does.

## Reads

A one-clock `rd_burst` starts a read of one 16-bit burst, and `read_latency` sets how many clocks after it the strobe receiver opens inside the DRAM's static preamble. `rd_burst` is ignored while training runs, except as the answer to `read_request`.

## Reset

`rst_n` resets every flop asynchronously. The top releases reset in the `clk` domain through two flops, and the gearbox, read enable and read FIFO release their own domains. Every output holds a defined value during reset and after the release:

| Output | Value |
|---|---|
| `puc`, `pdc` | code 24 |
| `stg` | 3 |
| `vref_code`, `dly_code`, `wp` | 31, 0, 0 |
| `deser_rst` | 1 |
| `wr_en`, `odt_en`, `rd_en`, `read_request`, `emph`, `zq_sel`, `zq_swap`, `zq_clk` | 0 |
| `ser_d`, `rd_data`, `rd_valid` | 0 |
| `train_done`, `train_fail` | 0 |
| `reg_rdata` | the register at `reg_addr` |

Note that the `rclk` side of the read FIFO is reset only by the falling edge of `rst_n`, because `rclk` is still during reset. In simulation you must drive `rst_n` low from a high or unknown value. A variable that starts low at time zero gives no edge and leaves that side unknown.

## Checks

`rtl/check.sh` compiles every file with Icarus (`iverilog -g2012 -Wall`) and fails on any warning, synthesises `heiss_logic` with Yosys (`read_slang`, `synth`) and fails on any latch, prints the cell count, and runs the reset test `tests/logic/heiss_logic_reset_tb.sv`. The reset test holds reset for four clocks, releases it, reads every register address, and prints `unknown_outputs = N`, the number of output bits found unknown or floating. It runs from any folder and writes its products to `build/rtl` or to the folder that you give as its argument.

| Figure | Value |
|---|---|
| cells after `synth -top heiss_logic` | 11309 |
| flops, of which 1024 hold the FIFO words | 2596 |
| `unknown_outputs` | 0 |

## Datapath

The datapath moves write words from the 125 MHz word clock to the serialisers, and read words from the deserialisers back to the word clock. It consists of three modules, each with its own reset synchroniser, so every output is known while `rst_n` is low and each clock domain leaves reset on its own clock.

| Module | File | Clocks | Function |
|---|---|---|---|
| `heiss_gearbox` | `rtl/heiss_gearbox.sv` | `clk`, `clk250` | 16:8 stage from the word clock to the serialisers |
| `heiss_read_fifo` | `rtl/heiss_read_fifo.sv` | `rclk`, `clk` | 8:16 stage and an 8-word asynchronous FIFO |
| `heiss_read_enable` | `rtl/heiss_read_enable.sv` | `clk` | `odt_en`, `rd_en` and `deser_rst` for bursts and training |

### Write gearbox

A word is taken on the `clk` rising edge where `wr_valid` is high. Each pin's first byte (`wr_data[16p+7:16p]`) appears on `ser_d[8p+7:8p]` at the next `clk250` rising edge, half a word clock later, and its second byte one `clk250` cycle after that. A clock without `wr_valid` sends zeros. `clk250` must run with its rising edges aligned to both edges of `clk`, as on the clock buffer's outputs.

The gearbox finds which `clk250` edge falls in the middle of a word by sampling a toggle of the word clock on the falling edge of `clk250`, where `clk` never has an edge. The word register is then read only on the mid-word edge, 4 ns after it changed, and the second byte comes from a `clk250` register. No path is timed on the aligned edges, so the order holds at either phase of reset release and needs no simulator ordering between the two clocks. The word clock's side leaves reset after the `clk250` side, so no stray first edge follows reset.

### Read 8:16 stage and FIFO

While `deser_rst` is high, the 8:16 stage is held in reset. After it falls, the first `rclk` rising edge carries preamble samples and is dropped. The next edge's `rq` is kept as the first half, and the edge after that writes the pair into the FIFO, with each pin's first byte in `rd_data[16p+7:16p]`. The write uses `rq` as it stands on that edge, because a burst's last word is followed by no further `rclk` edge. The FIFO holds 8 words with Gray-coded pointers and two-flop synchronisers in each direction. The word clock's side sees the write pointer two or three clocks after the write and delivers one word a clock on `rd_data` with `rd_valid` high, without any later `rclk` edge. A word written into a full FIFO is dropped.

`deser_rst` comes from the word clock domain, and `rclk` is still for as long as it is high, so the 8:16 stage cannot use `rclk` to see it fall. The stage is therefore reset asynchronously by `deser_rst` (or by `rst_n`). The release is safe because the deserialiser's dividers give no `rclk` edge until the first toggling strobe edge, which follows the release by the rest of the static preamble, and no flop of the stage can go metastable without a clock edge. Note that at word phases 0 and 1 `rclk` is already high while `deser_rst` is high. That is a level, not an edge, and it falls on strobe edge 1 before its first rising edge. When `deser_rst` rises while `rclk` is low, as it can at the end of training, the preset raises `rclk`. The 8:16 stage is already held in reset by then, so that edge writes nothing. The FIFO's write pointer is reset by `rst_n` alone, so a burst never loses words that are still waiting on the word clock's side.

### Read enable

A burst request is one `clk` cycle of `burst`. In `heiss_logic`, `burst` is `rd_burst` outside training and during the word phase search, `latency` is the `read_latency` register, and `training` is high while read centring sweeps. `odt_en` rises on the clock edge that takes the request. `rd_en` rises and `deser_rst` falls `latency` clocks later, and all three return together three clocks after that.

| Clock edge after the request | `odt_en` | `rd_en` | `deser_rst` |
|---|---|---|---|
| 0 | rises | low (high if `latency` = 0) | high (low if `latency` = 0) |
| `latency` | high | rises | falls |
| `latency` + 3 | falls | falls | rises |

You must choose `latency` so that edge `latency` falls inside the DRAM's 4 ns static preamble. The last `rclk` edge of a burst follows the first toggling strobe edge by at most 11.8 ns at every word phase (edge 19 or 21 in the deserialiser's table, the strobe path's delay within its word phase, and `rclk`'s own 0.3 ns), and the release comes at most 4 ns before that first edge. Three clocks (24 ns) therefore hold every `rclk` edge of the burst with 8 ns to spare. Note that the receiver stays open for that time after the postamble, so the strobe pair must stay static there. A stray strobe edge would clock the 8:16 stage and could write a false word.

A request that arrives while `odt_en` is high is ignored, so bursts must be at least `latency` + 4 clocks apart.

While `training` is high, the read enable opens in the same way and stays open with `deser_rst` low, so the DRAM's continuous PRBS7 runs through the deserialisers and the FIFO. It closes three clocks after `training` falls.

### Logic bench

`bench/logic.py` runs the cocotb cases in `tests/logic/` on `heiss_logic` in Icarus, with the link model of `model/link.py` and the corner files in `tests/cases/`, and then runs the reset testbench. It prints `failures`, `tests` and `unknown_outputs`, and names each failing case on stderr. Signoff runs it at the typical corner only, because the corners enter through the model files. You can run it by hand with a work folder as its argument (the default is `build/logic`).

The bench drives `clk` and `clk250` with aligned rising edges and answers each `zq_clk` rising edge with the model's ZQ decision at the codes on `puc` and `pdc`. While the receiver is open for the centring sweeps, it runs `rclk` at 250 MHz and puts the model's sampler decisions for the current `dly_code` and `vref_code` on `rq`. It answers each `read_request` with `rd_burst` and a burst of PRBS7 from the all-ones seed, framed by the model's strobe path delay at `dly_code` and released 2 ns into the preamble. For the `isolated_burst` case it places the DRAM's static preamble so that the release falls 0.3, 1.5, 2.5 or 3.7 ns into it, puts the strobe path 0.1 to 0.85 UI past its whole UIs, and gives `rclk` and `rq` as the deserialiser does at the word phase that `wp` holds. An `rclk` edge that comes while `rd_en` is low or `deser_rst` is high is counted as lost.

| Case | Model | Passes when |
|---|---|---|
| `nominal_training` | typical, slow, fast | training ends without `train_fail` within 4096 clocks, both impedances lie within 45 to 55 ohm, the stagger matches the table, the trained delay and Vref read 1024 bits a pin without error, and `wp` is the delay's whole UIs |
| `low_vddq_calibration` | fast at the highest held VDDQ where code 0 already passes the target | zq_fail, reset codes, no read centring |
| `strongest_code_misses` | slow with the pull-up scaled to 55 ohm at code 48 | zq_fail, reset codes, no read centring |
| `zq_counter_expires` | typical with `zq_cmp` stuck at 0 and `zq_timeout` = 64 | zq_timeout without zq_fail, reset codes, no read centring |
| `closed_read_eye` | typical with every read bit random | centring_fail after exactly two delay sweeps |
| `other_register_values` | slow, with the typical corner's strobe path fit (517 and 1292) or 640 and 1024 written to addresses 8 and 9 | training ends without `train_fail`, the trained delay and Vref read without error, and `wp` is the delay's whole UIs |
| `longer_strobe_path` | typical with the strobe path 1 or 2 UI longer | training ends without `train_fail`, the trained delay and Vref read without error, and `wp` is the delay's whole UIs |
| `strobe_path_beyond_word_phases` | typical with the strobe path 3 UI longer, word phases 5 to 7 over the range | centring_fail |
| `eye_gap_phase` | typical with a 0.4 UI failing gap centred at (n + 0.3)/16 UI, n = 0 to 15 | the trained delay lies within 2 codes of the open window's centre, and `wp` is the delay's whole UIs |
| `isolated_burst` | typical, k = 0 to 4, four bursts each | every bit of every burst arrives in order, one word a burst |
| `write_gearbox` | reset released with `clk` high and with `clk` low | `ser_d` carries every written half word in order |
| reset | `tests/logic/heiss_logic_reset_tb.sv` | no unknown output bit |

The synthetic eye's window is narrowed linearly with the Vref distance from `vref_start` and closes 16 codes away. Its phase and word phase come from a straight-line fit of the typical model's strobe path, so the centre and framing that the logic should find are known exactly.
