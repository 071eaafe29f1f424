| row | corner | netlist | samples | mean | sigma | worst | mean + 3 sigma | limit | unit |
|---|---|---|---|---|---|---|---|---|---|
| hi_error | ss_cold | schematic | 100 | 0.19 | 0.1248 | 0.5122 | 0.5644 | 2 | % |
| hi_error | tt | schematic | 100 | 0.1731 | 0.1153 | 0.4727 | 0.5188 | 2 | % |
| offset_residual | ff_hot | schematic | 100 | 63.37 | 1.586 | 66.95 | 68.13 | 300 | uV |
| offset_residual | tt | schematic | 100 | 49.95 | 1.604 | 53.4 | 54.76 | 300 | uV |
