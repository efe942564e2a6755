# Model stagger table

The logic looks the stagger code up from the trained pull-up code in seven registers (`stagger_limit0..6`). The stagger code is the number of limits above `pu_code`, so the limits must not decrease, and a fast die, which trains to a low code, gets a high stagger code and a long tap sequence.

## Derivation

`model/cases.py` characterises the three sign-off corners with `bench/train_blocks.py` and derives one table from them (`stagger_table`). At each corner it takes:

- the pull-up code nearest 50 ohm, from the driver impedance of every code in the corner's trim data,
- the worst tap sequence at each of the eight stagger codes, from `lane_sweeps.sweep_stagger` at that pull-up code and the pull-down code nearest 50 ohm,
- the stagger code whose worst sequence lies nearest the target that `lane_sweeps.stagger_target` sets for that pull-up code, as the lane picks it.

Between the corners the stagger code runs on a straight line in the pull-up code and is rounded to the nearest whole code. Below the fast corner's code it stays at the fast corner's pick, and above the slow corner's code at the slow corner's pick. Limit i is the lowest pull-up code whose stagger code has fallen to 6 - i or below, or 49 when no code has. The table is written once to `tests/cases/model_stagger.json`, with the points it came from. `bench/train_blocks.py` copies it into the parameters of every corner it characterises (`stagger.limits`), with the code that it gives at that corner's pull-up code (`stagger.table_code`), because a single corner under signoff can't derive it. The table code must equal the corner's own pick, and `characterise` logs it when it does not. `LinkModel.stagger_limits` returns the limits.

You must regenerate the table whenever the driver, the predriver or the stagger target changes, because the limits follow from all three corners at once.

## Results

The runs are scratch runs of `characterise` with the scratch model headers (seed 1).

| Corner | Pull-up code | Target | Worst sequence at stagger 0 to 7 (ps) | Pick |
|---|---|---|---|---|
| typical | 22 | 266 ps | 149, 175, 206, 233, 271, 317, 379, 446 | 4 (271 ps) |
| slow | 41 | 225 ps | 231, 268, 314, 354, 408, 473, 564, 661 | 0 (231 ps) |
| fast | 6 | 300 ps | 100, 119, 141, 158, 184, 215, 254, 314 | 7 (314 ps) |

These give the limits 9, 15, 20, 25, 30, 34 and 39, so codes 0 to 8 take stagger 7, 20 to 24 take 4, and 39 and up take 0. The picks agree with the codes that the lane picked in CI (4, 0 and 7).

The pull-up codes are the driver's nearest to 50 ohm, not the codes that the ZQ search finds. On the model the search lands one or two codes stronger at typical and one stronger at slow (see the note on the model's read side), which moves the stagger code by at most one.
