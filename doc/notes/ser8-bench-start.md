# Serialiser testbench: first phase edge missed the leading word

The first version of `bench/ser8.sp` started every bench phase low. The first falling edge of `ph250`, which samples the data, then came at 6 ns rather than 2 ns. The zero word launched at 0 ns was never sampled, the latches' power-up state reached `q`, and the search for the first edge of word 0 locked onto a later edge. The deck reported 23 errors at slow and at fast.

The phases now start high, so their first rising edges fall at 4, 2 and 1 ns and the first falling edge of `ph250` at 2 ns. The leading zero word then flushes the tree and word 0 starts `q` at the stated latency.
