# Plot reader test: a row one cell short

## Results on the extracted core of the final design

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 7.155 | 7.635 | 8.918 | 7.335 | 7.078 |
| 50% | 49.5 | 51.25 | 48.125 | 50 |
| 90% | 89.875 | 90.5 | 91 | 88.5 | 90.0625 |
