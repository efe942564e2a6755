# Channel ceiling for the write eye

An ideal 50 ohm driver with ideal rails and 20 ps edges was run through the channel
into the DRAM model at the slow corner's VDDQ (0.475 V), sending 160 bits of PRBS7
(`make ceiling`, which runs `bench/ceiling.py`). The eye at the DRAM-model pin is the
best that any driver on this channel can give.

| Driver | Eye height | Eye width | Mean swing at the centre |
|---|---|---|---|
| Plain | 128.2 mV | 0.87 UI | 170.7 mV |
| One-sixth post-cursor de-emphasis | 115.8 mV | 0.93 UI | 140.5 mV |

The write eye row asks for 110 mV, so the real driver may lose only 18 mV to its
200 to 250 ps staggered ramp, the rails, reflections and trim error. With sharp
edges, de-emphasis costs height on this channel, because the channel's long tail
is smaller than the 1/6 of swing that de-emphasis gives away. It widens the eye.
Whether it helps with the staggered ramp is measured by the lane at slow, which
prints the eye with de-emphasis on and off.
