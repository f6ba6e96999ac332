! balun_v2_truncated.ts   Touchstone 2.0 that announces three frequencies and holds two
[Version] 2.0
# GHz Z RI R 1
[Number of Ports] 2
[Two-Port Data Order] 12_21
[Number of Frequencies] 3
[Network Data]
2.40  6.132389 60.31858  0 56.67104  0 56.67104  9.623374 94.65614
2.44  6.132389 61.32389  0 57.61556  0 57.61556  9.623374 96.23374
