| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cold lock from any start code, band search included (model) | at most 200 | 88 | cycles | slow | 88 | 88 | met on the schematic |
| Random jitter, 10 kHz to 300 MHz (estimate) | at most 2 | 0.41 | ps | slow | 0.41 | 0.41 | met on the schematic (stretch) |
