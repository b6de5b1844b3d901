# Unmet figures

One row per figure the library does not meet yet. CI prints this file every run; no release is cut while a row stands.

| figure | goal | measured | issue |
|---|---|---|---|
| calibration: leakage of our characterizer on the kit's hd inv_1 netlist against hd's tt Liberty | within 20% per input state | A: 0.57, !A: 17.7 (ours / kit). The installed models leak mostly through the off device's drain junction to the body pin; hd's figures show only the channel. | 5 |
