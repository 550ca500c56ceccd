| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Single-shot timing noise, estimate from .noise on the capacitor, sources and comparator | at most 40 | 10.591 | ps | tt temp=85.0 | 10.309 | 10.591 | met on the schematic |
| Single-shot timing noise, stretch goal | at most 20 | 10.591 | ps | tt temp=85.0 | 10.309 | 10.591 | met on the schematic (stretch) |
