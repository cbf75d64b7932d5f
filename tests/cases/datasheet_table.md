| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mean output frequency over 1.5 to 2.0 us against 916.0 MHz | at most 200 | 74 | ppm | slow | 1.8 | 74 | met on the schematic |
| every frequency from 890 to 945 MHz lies inside some band's range, by at least this margin | at least 0 | 9.9 | MHz | slow | 9.9 | 44.4 | met on the schematic |
| reference spur while locked | at most -50 | -49 | dBc | fast | -66.4 | -49 | missed on the schematic (stretch) |
| up and down current mismatch, \|Iup - Idn\| over their mean | at most 5 | 2.9 | % | slow sample 1 | 0.2 | 2.9 | met on the schematic |
| loop phase margin from the model | at least 45 | 53.51 | deg | fast | 53.51 | 57.55 | met on the schematic |
| lock time of the loop model against the whole loop on transistors | at most 15 | 8.4 | % | tt | 8.4 | 8.4 | met on the schematic |
| self-checking bench of the counter around the loop model | at most 0 | 0 |  | tt | 0 | 0 | met |
| reset test in Icarus: outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations after detailed route | at most 0 |  |  |  |  |  | not measured |
| worst setup slack | at least 0 | 1.25 | ns | tt | 1.25 | 1.25 | met |
| worst hold slack | at least 0 | -0.05 | ns | tt | -0.05 | -0.05 | missed |
| pulse width when "ref" and fb arrive together | at least 120 | 192 | ps | fast | 192 | 382 | met on the schematic |
| rise of the standby current with the reference resting anywhere | at most 1 | 0.00307 | uA | fast | 0.0002083 | 0.00307 | met on the schematic |
| wrong half periods at ss, 85 C and both ends of the supply | at most 0 | 0 |  | slow temp=85 vdd=1.08 | 0 | 0 | met on the schematic |
