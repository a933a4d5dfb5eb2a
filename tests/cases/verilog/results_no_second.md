| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| delay, first decision (ps) | at most 400 | 250.0 | 300.0 | 410.4 | 160.0 | 170.0 |
| energy (fJ) | at most 60 | 101.6 |  |  |  |  |
