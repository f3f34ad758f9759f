| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole 16x16 macro writes and reads checkerboard and its inverse, every corner | at most 0 | 0 | bits | tt_1v80_27c | 0 | 0 | met on the schematic |
| read access time, clock to data out (extracted column, schematic decoder) | at most 8 | 5.0693 | ns | ss_1v62_0c | 5.0693 | 5.0693 | met on the schematic |
| hold static noise margin at 0.95 V, worst of the mismatch run (schematic) | at least 120 | 205.5 | mV | ff_1v98_70c vdd=0.95 sample 1 | 205.5 | 389.62 | met on the schematic |
| write time, wordline rise to the cell crossing 90 %, worst of the mismatch run (schematic) | at most 5 | 0.26969 | ns | ss_1v62_0c sample 2 | 0.21876 | 0.26969 | met on the schematic |
| macro standby current in sleep, retention rail at 1.05 V (schematic) | at most 80 | 9.3317 | nA | tt_1v80_27c vret=1.05 | 9.3317 | 9.3317 | met on the schematic |
| read energy per word, all 16 read bitlines discharging (extracted column, schematic decoder) | at most 4 | 4.2436 | pJ | tt_1v80_27c | 4.2436 | 4.2436 | missed on the schematic |
| model access time against the transistors' own | at most 15 | 17.494 | % | ss_1v62_0c | 3.0928 | 17.494 | missed on the schematic |
| March C- controller, self-checking bench around the macro's model (Icarus) | at most 0 | 0 |  | tt_1v80_27c | 0 | 0 | met on the schematic |
| March C- controller, worst setup slack at the slow and fast corners with 5 % derate | at least 0 | 5.7041 | ns | tt_1v80_27c | 5.7041 | 5.7041 | met on the schematic |
| March C- controller, worst hold slack at the slow and fast corners with 5 % derate | at least 0 | -0.0412 | ns | tt_1v80_27c | -0.0412 | -0.0412 | missed on the schematic |
| macro standby current in sleep at ff, 70 C, retention rail at 1.05 V | at most 1000 | 1200.5 | nA | ff_1v98_70c vret=1.05 | 1200.5 | 1200.5 | missed on the schematic (stretch) |
| hold static noise margin at 0.8 V, worst of the mismatch run | at least 80 | 114.9 | mV | ff_1v98_70c vdd=0.8 sample 1 | 114.9 | 251.8 | met on the schematic (stretch) |
| 16 words read back after a sleep that ends with vdda on vret and vddp still up, and a wake with clk low under a write that must be ignored | at most 0 | 0 | bits | tt_1v80_27c | 0 | 0 | met on the schematic |
| 16 words read back after a wake from a collapsed vddp with clk held high and the en and we latches set | at most 0 | 0 | bits | tt_1v80_27c | 0 | 0 | met on the schematic |
| highest wordline from the fall of sleep to the first access | at most 0.2 | 0.11581 | V | ss_1v62_0c | 0.0874 | 0.11581 | met on the schematic |
| fall of sleep to vddp above 95 % | at most 100 | 1.1609 | ns | ss_1v62_0c | 0.60109 | 1.1609 | met on the schematic |
| clkd falls after every wordline is below 10 % of vddp, so latches reopen and precharge starts with the row off | at least 0.3 | 0.41341 | ns | ff_1v98_70c | 0.41341 | 0.86896 | met on the schematic |
| each dout bit moves once a read, so the access time is the last crossing | at most 1 | 1 |  | ss_1v62_0c | 1 | 1 | met on the schematic |
