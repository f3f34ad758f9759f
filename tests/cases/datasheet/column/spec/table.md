| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted column: with the selected cell holding the non-discharging value and the other 15 set to leak, the read bitline stays above the sense trip for a full 26 ns cycle | at least 150 | 962.14 | mV | ff_1v98_70c | 962.14 | 962.14 | met |
