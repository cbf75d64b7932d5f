| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the extracted core from enable to 90% of its final amplitude | at most 140 | 60.5 | ns | slow | 48.7 | 60.5 | met |
