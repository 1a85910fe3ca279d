# Code-step rows

Printed by `make code-step` at commit ef4e667. `signoff sim signoff/code_step.toml code_step --samples 0 -j 3 --out build/code_step` exited with 1.

```
code_step typ: edge_outside_ps=95.373, word_outside_ps=27.553, min_pulse_pct=44.545
code_step slow: edge_outside_ps=127.44, word_outside_ps=41.877, min_pulse_pct=41.312
code_step fast: edge_outside_ps=22.047, word_outside_ps=20.538, min_pulse_pct=48.567
row code_step_edge, missed on the schematic: 127.438 (at most 15) at slow; 3 values from 22.047 to 127.44, 3 outside
row code_step_word, missed on the schematic: 41.8772 (at most 15) at slow; 3 values from 20.538 to 41.877, 3 outside
row code_step_pulse, met on the schematic: 41.312 (at least 30) at slow; 3 values from 41.312 to 48.567
Not a sign-off. Schematic of nx_inv_1, nx_inv_2, nx_inv_4, nx_inv_8, nx_nand2_1 and 31 more; runs in build/code_step/spec
```
