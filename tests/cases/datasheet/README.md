# GOPAR

A receiver slice of the case, with its block diagram.

```
 padp padn -- [rx_term] -- [ctle]
```

## Results

The table below is written by make datasheet.

<!-- make datasheet writes the table below from doc/results.csv (scripts/datasheet.py); do not edit it by hand -->
| row | figure |
|---|---|
| an old row | 1 |
<!-- end of the table that make datasheet writes -->

### Wire loads

| figure | tt, wl 1 | tt, wl 2 | move |
|---|---|---|---|
| inner eye | 107.4 mVppd | 106.2 mVppd | −1.2 mV |

## Lane outputs

| output | meaning |
|---|---|
| `data0` | the earliest bit |

## Logic

| port | direction | width | meaning |
|---|---|---|---|
| `clk2g` | in | 1 | 2 GHz clock |

### Registers

| address | name | access | field | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | RW | [0] mode_long | 1 | long channel |

### Sequencer

Not in the datasheet.
