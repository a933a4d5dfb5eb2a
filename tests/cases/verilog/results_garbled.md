| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| delay, first decision (ps) | at most 400 | 250.0 | 300.0 | 4l0.4 | 160.0 | 170.0 |
| delay, second decision (ps) | at most 400 | 240.0 | 290.0 | 400.0 | 150.0 | 160.0 |
