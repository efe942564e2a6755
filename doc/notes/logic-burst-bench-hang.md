# logic burst bench hang

## Failure

The first burst driver in `tests/logic/logic_cases.py` waited for the rising edge of `deser_rst` after it had given the burst's last `rclk` edge and held `rclk` high for 2 ns. A scratch copy of `rtl/heiss_read_enable.sv` that keeps the receiver open for two clocks instead of three raised `deser_rst` inside those 2 ns at some word phases. The edge had then passed before the driver waited for it, so the `isolated_burst` case never ended and Icarus ran on until the process was stopped by hand. The bench would have hung in the same way on any read enable that closes early, instead of counting a failure.

## Fix

The driver now checks the level of `deser_rst` and waits at most 8 word clocks for it to rise. Every case also carries a time-out of 200 us of simulated time, so a case that stops making progress fails on its own and the other cases still run.

## Results

The same scratch copy (receiver open for two clocks), run with the `isolated_burst` and `write_gearbox` cases against `tests/cases/model_typical.json`, now ends with all 7 cases passing. The bursts still fit in two clocks because the bench's latest release is 3.7 ns before the first toggling strobe edge and the last `rclk` edge follows that edge by at most 11.8 ns. `python3 bench/logic.py` on the committed RTL prints `failures = 0`, `tests = 31` and `unknown_outputs = 0`. Signoff has not run the bench yet, because it is not listed in `signoff/heiss.toml`.
