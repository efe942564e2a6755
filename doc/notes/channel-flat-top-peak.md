# Channel: peak time of a flat-topped pulse

## Cause

The first known-answer test of `pulse_response` in `model/channel.py` fed it an ideal 6 dB attenuator with a 437 ps delay and checked the time of the largest sample. The response of a lossless path is the 500 ps trapezoid itself, and the ripple of the band-limited inverse FFT decides which sample of its flat top is largest. `tests/test_channel.py` reported the peak at 674 ps, although height and shape were right (0.5035, RMS error 1.4e-4 against the ideal trapezoid).

## Fix

The attenuator tests now time the pulse by the midpoint of its two half-height crossings, which must lie within 1 ps of the delay, and check the width between them (500 ps within 2 ps) and the height at the delay (0.5 within 0.005). The peak time is kept only for the channel's own response, which has a single rounded maximum.
