Design review
=============

The plan was reviewed before design work by reading and arithmetic, with concrete
cases worked through it. Each fault below has a failing case, the fix that the plan
took, and the test or run that covers it. A run that belongs to a part not built yet
is named as such. The lane runs by ``make lane`` and is not in CI yet, so the rows
that it covers stand in the pending list.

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
       rows at slow. The code from the trained pull-up code comes with the logic.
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
       the chosen codes at each corner. ``pu_impedance`` and ``pd_impedance`` come
       with the training bench, which is not built yet.
   * - 6
     - A shift-register search overshoots by a step, the pull-down inherits the
       pull-up's error, and two samplers add opposite offsets (39.7 to 63 ohm).
     - high
     - One sampler with a node select and an input swap, mean of the straight and
       swapped codes, a half-step leg in the replicas.
     - The six-sample mismatch rows and a model test with a 5 mV sampler offset.
       Not built yet (ZQ block, logic, model).
   * - 7
     - The Vref mid code sits above the read eye at slow, so the first delay sweep
       passes nowhere and training reports success with arbitrary codes.
     - high
     - Ladder from 0.05 to 0.45 VDDQ, first sweep at VDDQ/4, a sweep with fewer
       than 8 passing codes retried once and then counted as a failure.
     - The Vref bench prints both ladder ends. The closed-eye logic case and
       ``training_complete`` come with the logic.
   * - 8
     - A ratiometric compare converges at any bench VDDQ, so the low-VDDQ failure
       case cannot be produced that way.
     - medium
     - The pull-up strengthens as VDDQ falls, so at fast the search leaves through
       code 0 near 0.35 to 0.40 V. The replica is characterised there.
     - Logic bench cases at both code ends and with the counter expiring. Not
       built yet.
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
     - A logic bench case with a split eye. Not built yet.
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
     - The DRAM model sends eight postamble strobe cycles, which flushes a slip of
       up to four samples and the deserialiser's word. The 8:16 stage and FIFO
       need the same rule when they are built.
     - ``read_bits`` counts every bit of the burst that reaches the deserialiser
       output. The isolated-burst bench at the FIFO output comes with the logic.
   * - S2
     - At fast the delay sweep can hold no whole passing window, and wrapping
       needs the UI in codes, which is never measured.
     - medium
     - Open. The read centring must measure one UI in delay codes, or the line
       must span one UI plus the eye at fast.
     - A logic bench case with the failing gap at every phase. Not built yet.
   * - S3
     - The neighbour sources leave out the driver's VDDQ-to-VSS current (crowbar
       and de-emphasis), so the rails read low.
     - high
     - Each neighbour also draws its measured VDDQ current less its pin current
       from die VDDQ to die VSS.
     - The lane builds all three neighbour sources from the slice's own record at
       the same corner.
