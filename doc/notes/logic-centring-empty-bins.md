# Read centring split a window at an empty phase bin

## Failure

A delay sweep folds its 64 codes onto one UI and looks for the longest run of passing phase bins, one code wide. The first version counted a bin that held no code as failing, except the narrow last bin. When one UI is longer than the delay range (`ui_codes` above 64 codes), an arc of the circle holds no code at all. A window that crossed that arc was split in two, and centring took the longer part.

In a scratch SystemVerilog testbench (not in the tree) with a behavioural read eye 0.5 UI wide, `ui_codes` of 66 codes and `base_codes` of 92.7 codes, the empty bin lay at 0.38 UI. Eyes centred at 0.2, 0.3 and 0.4 UI were centred at 0.162, 0.207 and 0.526 UI.

## Fix

An empty bin now joins the passing bins on either side of it but never starts or ends a window. A window therefore spans an empty arc only when codes pass on both sides of it, and its ends are always codes that were seen to pass. The narrow last bin follows the same rule. In the same testbench, eyes centred at 0.0 to 0.97 UI in steps of 0.1 UI were centred within 0.007 UI at `ui_codes` of 66 codes, within 0.018 UI at 52.3 codes and within 0.008 UI at 40 codes, each under one delay code.
