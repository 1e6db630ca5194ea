| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settling to 5 mV, \|Vout-Vin\|, full step | at most 5 | 7.8 | us | ff_cold cload=1n | 2.5 | 7.8 | missed |
| slew rate, rising edge | at least 3 | 3.8 | V/us | ss_hot cload=600p | 3.8 | 8.2 | met |
| input offset, sigma | at most 4 | 2.78 | mV | tt, sigma of 30 samples | 2.78 | 2.78 | met |
| supply current of each sample | at most 20 | 18.8 | uA | tt sample 2 | 14.2 | 18.8 | met |
| model against transistors | at most 15 | 4.0 | % | tt | 4.0 | 4.0 | met |
| quiescent current | at most 20 | 17.5 | uA | tt | 17.5 | 17.5 | met |
