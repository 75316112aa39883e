| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest fine step over the mean, every band | at least 0.5 | 0.73 |  | typical | 0.73 | 0.81 | not measured |
| Mean fine step in the lowest band | at most 25 | 21.2 | ps | slow | 21.2 | 21.2 | met |
| Area of the drawn block | no limit | 40.5 | um2 | the bounding box of fine_interp | 40.5 | 40.5 | measured (stretch) |
