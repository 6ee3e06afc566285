* Matched T pad of power loss 2 (3.01 dB) in a 50 ohm system
R1 src mid 8.578644
R2 mid vss 141.421356
R3 mid rfout 8.578644
Vground vss 0 0
