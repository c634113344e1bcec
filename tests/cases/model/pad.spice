* Pi pad of 150.48 and 37.35 ohm, 6 dB and matched to 50 ohm

Rreturn vss 0 0
Rin rfin 0 150.48
Rseries rfin rfout 37.35
Rout rfout 0 150.48
