* Stand-in for the scalers cell with set output gains, a DEN offset and release bumps, for the bench tests.
.subckt scalers VDD VSS H1 H2 H3 H4 H5 NUM DEN VCP_IN VCP_OUT
vsense1 VDD H1 0
fnum1 VDD NUM vsense1 1
fden1 VDD DEN vsense1 1
vsense2 VDD H2 0
fnum2 VDD NUM vsense2 {num2}
fden2 VDD DEN vsense2 1
vsense3 VDD H3 0
fnum3 VDD NUM vsense3 3
fden3 VDD DEN vsense3 1
vsense4 VDD H4 0
fnum4 VDD NUM vsense4 4
fden4 VDD DEN vsense4 {den4}
vsense5 VDD H5 0
fnum5 VDD NUM vsense5 5
fden5 VDD DEN vsense5 1
ioffset VDD DEN dc {den_offset}
bnum VDD NUM i = {num_bump}*exp(-((time - 11u)/0.3u)^2)
bden VDD DEN i = {den_bump}*exp(-((time - 11u)/0.3u)^2)
.ends
