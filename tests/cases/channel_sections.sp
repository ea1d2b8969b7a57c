* ------------------------------------------------------------------------------
* channel_sections.sp   two-ports of known image impedance
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Lossless pi section
* ------------------------------------------------------------------------------
* Image impedance sqrt(L/C) / sqrt(1 - w^2 L C / 4) with C the total 0.2 pF,
* so 50.00 ohm at low frequency and 51.66 ohm at 8 GHz.

.subckt known_lc a b
L1   a  b  0.5n
Ca   a  0  0.1p
Cb   b  0  0.1p
.ends known_lc

* ------------------------------------------------------------------------------
* Matched 6 dB T attenuators
* ------------------------------------------------------------------------------

.subckt known_t50 a b
R1   a  m  16.613942
R2   m  0  66.931041
R3   m  b  16.613942
.ends known_t50

.subckt known_t100 a b
R1   a  m  33.227885
R2   m  0  133.862081
R3   m  b  33.227885
.ends known_t100
