# Crossings

| Row | Limit | hot | cold |
|---|---|---|---|
| band_low | at most 2.3 GHz | 2.1 (met on the schematic) | 2.4 (not met on the schematic) |
