| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cutoff after the trim | at least 0.9, at most 1.1 | 0.931 | MHz | ss_cold temp=125 sample 2 | 0.931 | 1.043 | met on the schematic |
| untrimmed cutoff | no limit | 0.88 | MHz | tt temp=-40 sample 1 | 0.647 | 0.88 | measured on the schematic (stretch) |
| THD | at most -35 | -50.015 | dBc | ss_cold | -55.247 | -50.015 | met on the schematic |
| rejection | at least 15 | 25.531 | dB | tt | 25.531 | 30.867 | met on the schematic |
| input bound | at least 120 |  | mV |  |  |  | not measured |
