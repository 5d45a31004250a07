# case

Text above the results.

<!-- results: written by make datasheet -->

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Cutoff | 0.9 to 1.1 MHz | 0.5 MHz | tt | met |

<!-- end of results -->

Text below the results.
