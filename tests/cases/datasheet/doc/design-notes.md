# Design notes

## Crossed corners

| corner | process | supply | temperature | rfac | cfac | crossing |
|---|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | −20 °C | 1.15 | 1.10 | slow process at the cold end |

The first run.

| block | figure | limit | ss_cold | result |
|---|---|---|---|---|
| slicer | resolve time (ps) | <= 50 | 99 | fail |

The second run.

| block | figure | limit | ss_cold | result |
|---|---|---|---|---|
| slicer | resolve time (ps) | <= 50 | 42.2 | pass |

## Wire loads

Not in the crossed corners.
