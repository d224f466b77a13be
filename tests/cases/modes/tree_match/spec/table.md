| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| random error of tree output IB1 on its own, its deviation from the mean of the five equal outputs times sqrt(5/4), BW = 10 | at most 1 | 0.46455 | % | tt_27c_1v80, sigma of 30 samples | 0.46455 | 0.46455 | met |
| random error of tree output IB2 on its own, its deviation from the mean of the five equal outputs times sqrt(5/4), BW = 10 | at most 1 | 0.58793 | % | tt_27c_1v80, sigma of 30 samples | 0.58793 | 0.58793 | met |
| random error of tree output IB3 on its own, its deviation from the mean of the five equal outputs times sqrt(5/4), BW = 10 | at most 1 | 0.5256 | % | tt_27c_1v80, sigma of 30 samples | 0.5256 | 0.5256 | met |
| random error of tree output IB4 on its own, its deviation from the mean of the five equal outputs times sqrt(5/4), BW = 10 | at most 1 | 0.50796 | % | tt_27c_1v80, sigma of 30 samples | 0.50796 | 0.50796 | met |
| random error of tree output IBUF on its own, its deviation from the mean of the five equal outputs times sqrt(5/4), BW = 10 | at most 1 | 0.45891 | % | tt_27c_1v80, sigma of 30 samples | 0.45891 | 0.45891 | met |
