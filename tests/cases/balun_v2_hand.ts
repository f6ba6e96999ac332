! balun_v2_hand.ts   the hand case in Touchstone 2.0, upper triangle only (valid)
[Version] 2.0
# GHz Z RI R 1
[Number of Ports] 2
[Two-Port Data Order] 12_21
[Number of Frequencies] 3
[Reference] 1 1
[Matrix Format] Upper
[Network Data]
2.40  6.132389 60.31858  0 56.67104  9.623374 94.65614
2.44  6.132389 61.32389  0 57.61556  9.623374 96.23374
2.48  6.132389 62.32920  0 58.56008  9.623374 97.81134
[End]
