# Plot reader test: no section of the final design and no Results

## Results on the extracted core, before the gh sense

| Duty | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10% | 1 | 2 | 3 | 4 | 5 |

## Results of the first circuit

| Corner | Duty | Dead time rise | Dead time fall |
|---|---|---|---|
| typical | 10% | 0.63 | 0.41 |
