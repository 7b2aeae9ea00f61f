# Made-up project for the datasheet tests

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply |
| FLAG | out | logic | amplitude flag |

## Next section
