| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Relock from held codes after a 100 ps phase error | at most 48 | 50 | cycles | fast | 28 | 50 | missed on the schematic |
| Output jitter for 20 mV peak-to-peak supply ripple at 10 MHz | at most 45 | 104.4 | ps | slow fck=600000000.0 | 33 | 104.4 | missed on the schematic |
| Detector offset, mean +- 3 sigma over mismatch | at least -10, at most 10 | -8.8 | ps | slow, 3sigma of 30 samples | -8.8 | 6.8 | met on the schematic |
| Mean fine step in the lowest band | at most 25 | 19.69 | ps | slow | 19.69 | 19.69 | met |
| Cold lock from any start code, band search included (model) | at most 200 | 140 | cycles | fast | 84 | 140 | met on the schematic |
| Power in lock at 600 MHz | at most 3 |  | mW |  |  |  | not measured |
| Failed checks of the logic's self-checking bench | at most 0 | 0 |  | typical | 0 | 0 | met |
| Random jitter, 10 kHz to 300 MHz (estimate) | at most 2 | 0.42 | ps | slow | 0.26 | 0.42 | met on the schematic (stretch) |
| Band search accepts a band at 400 MHz | at least 1 |  |  |  |  |  | not measured |
