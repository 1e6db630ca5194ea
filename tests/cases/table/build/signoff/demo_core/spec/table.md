| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worse edge settling, whole buffer | at most 5 | 4.7 | us | ss_hot cload=600p | 2.9 | 4.7 | met |
