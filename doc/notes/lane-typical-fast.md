# Whole lane at typical and fast

The `lane` bench of `bash .ci/run` on commit 64ad92e (the last commit whose sign-off
configuration held the lane) finished its typical and fast corners after about 78
CPU-min each, after that configuration's run had been judged. Its printed figures:

| Figure | Typical | Fast | Limit |
|---|---|---|---|
| Write errors, bits compared | 0 of 136 | 0 of 137 | 0, at least 127 |
| Read errors, bits compared | 0 of 136 | 0 of 136 | 0, at least 127 |
| Write eye height | 128.7 mV | 140.4 mV | held at slow |
| Write eye width | 0.88 UI | 0.88 UI | held at slow |
| On-die VDDQ peak-to-peak | 49.5 mV | 52.7 mV | at most 50 mV |
| On-die VSS peak-to-peak | 51.5 mV | 55.8 mV | at most 50 mV |
| Write energy per DQ bit | 10.24 pJ | 10.58 pJ | at most 10 pJ at typical |
| Current balance, leads against pins | 23.818 / 23.819 mA | 24.826 / 24.827 mA | within 2% |
| Trim codes (pull-up, pull-down) | 20, 20 | 5, 5 | |
| Stagger code and sequence | 1, 222 ps | 3, 235 ps | 200 to 250 ps |
| Vref code, delay code, read slip | 30, 38, 9 | 29, 37, 10 | |

Every bit of the 136-bit read burst reached the deserialiser output, so the eight
postamble strobe cycles flush it. The rails miss by 1.5 mV (VSS, typical) to 5.8 mV
(VSS, fast), and the energy by 2% at typical. The next levers are the decoupling's
damping and a longer stagger sequence at fast for the rails, and the clock buffer,
which runs all three phases at the 1 GHz split's size, for the energy. The slow
corner's full lane had not finished when these were written.
