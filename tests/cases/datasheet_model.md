# model records for tests/test_datasheet.py

### Linearity, high range (R2hi, 1 mA at 10 uA)

Some words.

| ISET (uA) | tt I (uA) | tt err (%) |
|---|---|---|
| 1 | 100.3 | 0.29 |
| 10 | 1000.3 | 0.03 |

### Next
