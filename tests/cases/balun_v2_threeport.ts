! balun_v2_threeport.ts   Touchstone 2.0 with three ports
[Version] 2.0
# GHz Z RI R 1
[Number of Ports] 3
[Number of Frequencies] 1
[Network Data]
2.44  6.132389 61.32389  0 57.61556  0 1.0
      0 57.61556  9.623374 96.23374  0 1.0
      0 1.0  0 1.0  5.0 50.0
[End]
