Design review
=============

The plan was reviewed before design work by reading and arithmetic, with concrete
cases worked through it. Each fault below has a failing case, the fix that the plan
took, and the test or run that covers it. A run that belongs to a part not built yet
is named as such. The first lane was then read block by block and bench by bench,
and the revised plan was read once more. Those findings follow the plan review.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Load-set tap delays track the corner (slow/fast about 2.3), so a sequence
       sized at typical is about 170 ps at fast (rails 67 to 83 mV) and 440 ps at
       slow (write eye 79 to 85 mV).
     - high
     - Each tap load is a bank switched by ``stg1 stg0``. The stagger code keeps the
       sequence at 200 to 250 ps at every corner.
     - The lane's stagger sweep prints the sequence of every code at each corner
       and picks the code; ``vddq_noise`` and ``vss_noise`` at fast, the write eye
       rows at slow. The logic looks the stagger code up from the trained pull-up
       code in its register table, and the training bench prints the sequence at
       that code (``stagger_seq_ps``).
   * - 2
     - The rail budget took one edge of a peak-to-peak limit. Shifted PRBS7 steps
       +4 then -6 pins in consecutive UIs, so ten pins set the swing.
     - high
     - VDD returns through its own 0.5 nH with at least 100 pF of MOS decoupling.
       Part of the MIM is damped. Both edges and the ring are budgeted.
     - ``vddq_noise`` and ``vss_noise`` at every corner, and the supply network's
       ``.ac`` bench, which prints the anti-resonance.
   * - 3
     - Neighbour sources across the die rails never leave the die, so the decap
       absorbs them and the rails read about 9 mV where a byte gives 43 mV.
     - high
     - Each neighbour draws its pin current from die VDDQ to bench ground.
     - The lane's current balance, which stops the run when the net lead current
       differs from the sum of the pin currents.
   * - 4
     - With the real ramp and a 54 ohm pull-up, the slow write eye is 85 to 102 mV
       against 110 mV.
     - high
     - Corner-tracked stagger, trim error in the budget, and post-cursor
       de-emphasis (``qd``, ``emph``).
     - ``write_eye_height`` at slow, printed with de-emphasis on and off.
   * - 5
     - Sixteen trim legs at 6% cover a slow/fast ratio of 1.7 to 1.9 against the
       kit's 2.3 to 2.6, so calibration fails at an ordinary slow corner.
     - high
     - 48 geometric thermometer legs per side at 2.5% a step. Code 0 at 55 to 60
       ohm at fast, the full code below 45 ohm at slow.
     - The driver bench prints both code ends. The lane's impedance sweep prints
       the chosen codes at each corner. ``pu_impedance`` and ``pd_impedance`` on
       the training bench at every corner.
   * - 6
     - A shift-register search overshoots by a step, the pull-down inherits the
       pull-up's error, and two samplers add opposite offsets (39.7 to 63 ohm).
     - high
     - One sampler with a node select and an input swap, mean of the straight and
       swapped codes, a half-step leg in the replicas.
     - The six-sample mismatch rows of the training bench. The ZQ compare's
       trip sits a few millivolts above the divider with either input order, a
       shift that the swap does not cancel (see the ZQ notes).
   * - 7
     - The Vref mid code sits above the read eye at slow, so the first delay sweep
       passes nowhere and training reports success with arbitrary codes.
     - high
     - Ladder from 0.05 to 0.45 VDDQ, first sweep at VDDQ/4, a sweep with fewer
       than 8 passing codes retried once and then counted as a failure.
     - The Vref bench prints both ladder ends. The logic bench's closed-eye
       case, and ``training_complete`` on the training bench.
   * - 8
     - A ratiometric compare converges at any bench VDDQ, so the low-VDDQ failure
       case cannot be produced that way.
     - medium
     - The pull-up strengthens as VDDQ falls, so at fast the search leaves through
       code 0 near 0.35 to 0.40 V. The replica is characterised there.
     - Logic bench cases at the fast corner's replica characterised at 0.30,
       0.35 and 0.40 V (the search leaves through code 0 at 0.35 V), at the other
       code end, and with the counter expiring.
   * - 9
     - With no absolute strobe-path delay in the model, the lane would sample about
       200 ps off the model's centre at slow.
     - high
     - One bench from the strobe pads through the receiver, the delay line and the
       loaded clock buffer gives the delay per code.
     - The lane's strobe sweep measures that delay at every code and picks the
       code. The model's use of it comes with the model.
   * - 10
     - The first read bit falls before the shortest strobe delay at slow, and a
       2.3 UI range holds several windows.
     - medium
     - Two toggling strobe cycles follow the static preamble, the bit-slip drops
       their samples, and centring takes the first whole window.
     - ``read_errors`` and ``read_bits`` at every corner, every bit of the burst
       compared after the slip.
   * - 11
     - A 20 to 40 mV receiver offset moves the strobe crossings by 28 to 59 ps at
       slow.
     - medium
     - Offset of 10 to 15 mV, and 10 ps per edge in the budget.
     - The strobe receiver bench prints its offset and duty error. The lane's
       strobe sweep prints rising and falling delays.
   * - 12
     - At fast the delay range is less than one UI plus the eye, so the eye can be
       split across the range ends.
     - medium
     - Centring works modulo one UI with a bit-slip.
     - The logic bench's eye gap at 16 phases, split windows included.
   * - 13
     - The CPU caps give about 252 CPU-min and a 37-minute critical path on 8 cores.
     - medium
     - The lane is capped at 400 simulated bits a corner. Faults aim at short
       benches.
     - CI's wall time, recorded in the README with its run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The last bits of a 16-bit read burst stay in the deserialiser, because the
       strobe stops before the third word completes and the deserialiser has no
       slip port.
     - medium
     - The deserialiser's word phase is preset from the strobe path's delay, so
       every word completes within the burst's own edges and a one-cycle
       postamble, which the DRAM model now sends. The 8:16 stage drops the
       preamble word and writes each pair into the FIFO on the ``rclk`` edge that
       brings its second half, so no later edge is needed.
     - The ``deser8`` bench of isolated 16-bit bursts at every word phase
       (``read_burst_errors``, ``read_burst_bits``), ``read_bits`` over every bit
       of the lane's burst, and the logic bench's isolated bursts at the FIFO
       output at every k from 0 to 4 (``logic_failures``).
   * - S2
     - At fast the delay sweep can hold no whole passing window, and wrapping
       needs the UI in codes, which is never measured.
     - medium
     - The training bench fits the strobe path's delay against code at the
       corner and writes one UI in codes and the delay of code 0 into the logic's
       registers. Read centring folds the passing codes onto one UI, joins a
       window split across the range ends, and keeps k between 0 and 4.
     - The logic bench's eye gap placed at 16 phases across the delay range,
       split windows included, each centred within 2 codes
       (``logic_failures``).
   * - S3
     - The neighbour sources leave out the driver's VDDQ-to-VSS current (crowbar
       and de-emphasis), so the rails read low.
     - high
     - Each neighbour also draws its measured VDDQ current less its pin current
       from die VDDQ to die VSS.
     - The lane builds every neighbour source from the slice's own record at the
       same corner and fails a run whose source means differ from the slice's
       (``test_neighbour_vddq_to_vss_table_carries_the_rest_of_the_vddq_current``).

First lane review
-----------------

The first lane was read part by part (write path, read path, lane bench and checks,
simulation cost, channel ceiling) with short benches at one corner.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The lane costs 78 CPU-min and 4.2 GB a corner, so CI judges none of its rows.
       The strobe pair's write paths take 71% of the write window's CPU.
     - high
     - Strobe generators in place of the strobe's serialisers, one clock buffer,
       the gated strobe receiver, quiet off legs, merged load units, and write and
       read as two transients at once.
     - The ``lane`` bench of ``signoff/heiss.toml`` at three corners, which prints
       ``lane_cpu_s`` and ``lane_peak_mb``. The README records them with CI's wall
       time.
   * - 15
     - With a one-cycle postamble the last word of a 16-bit burst never completes,
       and the lane hid it with eight postamble cycles.
     - high
     - Word-phase preset in the deserialiser. The DRAM model sends one postamble
       cycle.
     - The ``deser8`` bench of isolated 16-bit bursts at every k (``read_burst_errors``,
       ``read_burst_bits``), and ``read_bits`` over all 136 bits.
   * - 16
     - At fast two passing windows overlap by about 2 ps between typical and fast,
       so some die has no whole window.
     - high
     - Centring knows one UI in codes and joins a window split across the range
       ends.
     - The logic bench's eye gap at 16 phases across the delay range.
   * - 17
     - The strobe sweep read delays modulo 1 ns, so interpolation invented a falling
       ramp at fast.
     - medium
     - Delays are measured from the first pad crossing and unwrapped first.
     - ``test_wrapped_strobe_sweep_is_unwrapped_before_interpolation``;
       ``prbs7_read`` at fast.
   * - 18
     - The sampler has memory at fast, its aperture is 36 to 62 ps, kickback moves
       Vref by 2 LSB and the ladder settles in 35 ns.
     - high
     - Sampler reset, aperture, kickback and settling within budget as rows of the
       project's own.
     - The ``sampler`` and ``vref`` benches with rows at three corners. Memory,
       kickback and the Vref rows are met. The aperture (34.4 ps at typical) and
       the sampler's mismatch offset (23.2 mV at 3 sigma) miss and are listed.
   * - 19
     - The strobe receiver's duty error is 18.7 ps per edge at slow, and its
       built-in offset is below its mismatch offset.
     - medium
     - The read enable gates the receiver, which drops its built-in offset.
     - The ``dqsrx_channel`` bench through the channel (``strobe_receiver_duty``)
       at three corners and the ``dqsrx`` bench's ten-sample offset
       (``strobe_receiver_offset``). The whole strobe path still differs by up to
       79 ps between its rising and falling delays at slow, which is listed.
   * - 20
     - The predriver bench loaded each tap with ``mult=9``, which scales only
       mismatch, so the tap edges were judged on one gate.
     - medium
     - Devices are multiplied with ``m``. Tap edges are judged on the real driver.
     - The ``predrv`` bench, loaded by ``heiss_drv``.
   * - 21
     - The stagger bank stepped by 1.59 from code 0 to code 1 against a window of
       1.25, and its NMOS switches spread rising and falling sequences by 60 ps.
     - high
     - A 3-bit bank behind CMOS switches with steps of 1.2 or less.
     - ``stagger_window`` and ``stagger_step`` rows of the ``predrv`` bench at three
       corners; the crossed-corner runs in the predriver's note, whose misses are
       listed.
   * - 22
     - Leg gate edges of 12 to 21 ps against a 40 to 46 ps spacing make a staircase
       whose peak slope is 1.5 to 1.7 times its mean.
     - high
     - Leg gate edges about as long as the tap spacing, peak slope within 1.2 of
       the mean.
     - ``pin_current_slope_rise`` and ``pin_current_slope_fall`` rows of the ``drv``
       bench, met at every corner since the driver's fixed pull-up legs were split
       and stepped; ``peak_slope_ratio`` printed by the lane; ``vddq_noise`` and
       ``vss_noise``.
   * - 23
     - A 50 ohm shunt across each lead hid about 10 mV, and B-source neighbour tables
       rang under trapezoidal integration.
     - high
     - Leads with a DC resistance and a skin branch only. Neighbours as PWL sources
       with vertices where the current bends, checked against grid tables.
     - The lane's source check (``neighbour_source_diff_mv``); the rail rows.
   * - 24
     - The idle replay repeated the turnaround word, the receiver current was
       missing on reads, and the de-emphasis-off run replayed the other mode.
     - medium
     - Idle replay from a settled word, receiver current on reads, one slice record
       per mode, DRAM strobe sources at 0 V on writes.
     - ``test_idle_replay_repeats_the_settled_word_not_the_turnaround`` and the
       lane's per-source mean check.
   * - 25
     - A de-emphasis weight of 1/6 costs 1.2 mV where 0.12 gains 8.9 mV.
     - high
     - De-emphasis weight 0.11 to 0.13.
     - ``write_eye_height`` at slow with de-emphasis on and off; ``make ceiling``.
   * - 26
     - The lane charged the DQ path and the whole strobe pair to one DQ bit.
     - medium
     - The row takes the byte's energy per bit, and one pin's figure is printed
       beside it.
     - ``write_energy`` at typical; ``test_write_energy_is_the_bytes_and_one_pins``.
   * - 27
     - Six one-line mutants of the lane script passed every test.
     - medium
     - Known-answer tests for each, in both orders where a worst is picked.
     - ``tests/test_lane.py``, which each mutant fails.
   * - 28
     - The delay line's fault failed its row through a lost-measure sentinel, not
       through the measured step.
     - medium
     - Fixed stop times, every measure checked, the real smallest step printed.
     - The ``dly_coarse_bit_order`` fault, whose figure is the negative step.
   * - 29
     - The write eye width was taken at zero height, where an ideal driver's
       110 mV opening is only 0.30 UI wide.
     - low
     - The row keeps the width at the threshold, and the width at 110 mV is printed.
     - ``write_eye_width_at_110mv_ui`` printed by the lane.
   * - 30
     - The ceiling was called the best any driver can give, but PRBS7 misses the
       channel's long tail.
     - low
     - The ceiling is stated for PRBS7 and any data, sharp and with a ramp.
     - ``make ceiling`` and the channel ceiling note.
   * - 31
     - Neighbours shifted by 16 bits reach a 10-pin swing, other alignments 15.
     - medium
     - The rows keep the plan's shifts, and the model reports the worst alignment.
     - The model's worst-alignment figure. Comes with the model.

Revised plan review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Dividers released in the preamble leave bits 134 and 135 in a word whose
       ``rclk`` never comes at fast.
     - high
     - Word-phase preset ``wp0..wp2`` set from k.
     - The ``deser8`` bench at every k from 0 to 4; ``read_bits`` at fast.
   * - 33
     - Six equal taps give tap 5 16 to 17% of the drive, too much for a de-emphasis
       weight of 0.11 to 0.13.
     - high
     - Tap 5's fixed leg shrinks to about 5% of the fixed drive.
     - ``tap5_share_slow_pu`` and ``tap5_share_slow_pd`` rows of the ``drv`` bench;
       ``write_eye_height`` at slow.
   * - 34
     - Leg gate edges from fixed buffers scale by 2.3 from fast to slow while the
       spacing does not.
     - high
     - The leg gate edge is set by a kit resistor into the gate.
     - The ``pin_current_slope`` rows at every corner (see finding 22); the rail
       rows.
   * - 35
     - The first cost cap cannot hold with two whole transients at once.
     - high
     - The cap is 30 CPU-min a corner, no process over 5 GB, three corners within
       15 GB, transients one after the other where memory requires.
     - ``lane_cpu_s`` and ``lane_peak_mb`` of each corner, recorded with CI's wall
       time.
   * - 36
     - The stagger code from the pull-up code can miss the window at sf and fs.
     - medium
     - The crossed-corner runs print the sequence at the looked-up code there, and
       a miss is listed.
     - The predriver's crossed-corner note. The looked-up code misses the window at
       six crossed corners, which stand in the pending list. The logic's stagger
       table is fitted to the three sign-off corners (see the note on the model's
       stagger table).


Lane in CI review
-----------------

The landed lane, logic and model were read once more after the lane had run in CI
at every corner, one kind of part a reviewer: the write path with the rails and the
lane's cost, the read path, the logic with the model, and the benches against the
specification. The findings of the write path and the benches are below. Those of
the read path, the logic and the model are taken with the parts they cover.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The lane holds 4,444 MOS devices and costs 92 to 115 CPU-min a corner, so
       the extracted views cannot fit in CI. Of each driver's 641 MOS devices 480
       are code inverters, transmission gates and clamps, and its 113 ``xhigh_po``
       gate resistors cost 21 us an iteration each.
     - high
     - Each trim leg is enabled by one NMOS in series, gated by its code bit, and
       all legs of a tap share one gate node behind one ``high_po`` resistor. The
       driver holds 252 MOS devices and no ``xhigh_po`` resistor, and the ZQ
       replicas copy the same leg. The de-emphasis-off write left CI for
       ``make lane-emph-off``.
     - ``lane_cpu_s`` and ``lane_peak_mb`` of each corner and CI's wall time and
       CPU sum, recorded in the README; the device counts that the lane logs
       before each transient.
   * - 38
     - The write transient stopped when the last bit reached the DRAM pin, so the
       eye folded 134 of the 136 compared bits.
     - low
     - The write runs one UI and 2 ns past the last bit's arrival.
     - ``write_eye_bits`` printed beside ``write_bits``; the lane stops with an
       error where they differ.
   * - 39
     - The read transient started cold with the neighbours' tables at full
       current, so the die rang against the leads inside the read rail window
       (typical VSS 50.2 mV, set at 11.4 ns). The write window left out the
       write's own end.
     - medium
     - The neighbours fade in over 8 ns, no rail window opens before 15 ns, and
       each window runs through the end of its burst.
     - ``vddq_noise`` and ``vss_noise`` at every corner; unit tests of the fade
       and the windows.
   * - 44
     - Centring took the strobe path's UI and code-0 delay from registers. Slow,
       trained with typical's values, framed every read word 2 bits late.
     - high
     - Code-space windows framed by a word-phase search on seeded bursts.
     - Logic cases; ``read_other_registers`` at slow.
   * - 48
     - Bench self-checks were printed but held by no row, so a tap 5 stuck low
       under de-emphasis would sign off.
     - medium
     - Rows for the predriver's function check and its failed measures (less the
       codes too slow for one UI), and the strobe generator's idle level. The
       read path's checks come with the read path.
     - ``predriver_function``, ``predriver_measures`` and ``strobe_idle_low`` at
       every corner.
   * - 49
     - The decks' own arithmetic had no known-answer test. A lost slope edge read
       0 and met its row, and a stagger step of 1 was printed where no two codes
       fit one UI.
     - medium
     - The delay line's steps, the runt count, the stagger window and step, tap
       5's share and the slope ratio are computed by post scripts with functions
       of ``model/measure.py``, which refuse a lost edge.
     - The unit tests of ``tests/test_measure.py``, which give known answers,
       unequal values in both orders and missing edges.
   * - 50
     - The pending list named no datasheet, area or budget and kept older CPU
       figures than the README.
     - low
     - Own rows for each unbuilt part, and reasons that quote the latest CI run.
     - The pending list that CI prints.
   * - 53
     - The series-enable driver alone takes the lane to about 0.64 of its load,
       still about twice the cap.
     - medium
     - The cap stays. The lane logs its device counts per block and the note on
       the lane's device count lists the static devices that are left.
     - ``lane_cpu_s`` of each corner in the CI run, and the pending list where it
       misses.
   * - 55
     - 48 legs at 2.5% span 3.27, so at the slow process with VDDQ at 0.525 V and
       VDD at 1.71 V the full code sits near 50 ohm.
     - medium
     - The trim step is about 3%, which spans about 4.3.
     - The driver at that supply pair, recorded in the note on the trim step
       across corners.
   * - 56
     - The lane's memory slots counted only its own transients, so beside the ZQ,
       training and sampler decks the kernel killed a transient for memory and two
       corners passed the bench's time limit.
     - high
     - A transient starts only where the free memory holds its expected peak, what
       the started transients have still to take and a reserve for the other
       benches; the de-emphasis-off write left CI.
     - A clean-clone CI run, with its wall time and CPU sum in the README; unit
       tests of the memory claims on a fake meminfo.
