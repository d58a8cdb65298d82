| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency (test) | at most 3.12 | 3.02 | GHz | ff_cold | 2.692 | 3.02 | met on the schematic |
| Highest frequency (test) | at least 3.28 | 3.33 | GHz | ss_hot | 3.33 | 3.64 | met on the schematic |
| Unity-gain frequency (test) | at least 1.6, at most 2.4 | 1.765 | MHz | ss_hot | 1.765 | 2.049 | met on the schematic |
| Lock (test) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Lock (test) | at least 1 | 0 |  | ss_hot | 0 | 1 | missed on the schematic |
| Integrated jitter (test) | at most 1.5 |  | ps |  |  |  | not measured |
| Integrated jitter, stretch goal (test) | at most 1.2 |  | ps |  |  |  | not measured (stretch) |
| Highest input frequency of the first stage (test) | at least 3.6 | 4.95 | GHz | ss_hot | 4.95 | 7.1 | met on the schematic |
