* ------------------------------------------------------------------------------
* channel_stripline.sp  held-out 50 ohm stripline, 2.5 ns, connector late
* ------------------------------------------------------------------------------
* A longer board channel than channel/channel.sp, for tests and design work on
* the benches' channel choice. Bench elements: no rscale or cscale here.

* ------------------------------------------------------------------------------
* Trace section, pi form
* ------------------------------------------------------------------------------
* Twelve sections hold the loss, which is mostly dielectric: with the skin
* branches shorted the line still loses 9.0 of its 14.0 dB at 8 GHz (6.2 dB
* for channel/channel.sp). The skin branches have low corners, so the
* inductance they shed between 1 and 8 GHz offsets the capacitance that the
* dielectric branches shed, and the image impedance stays at 48 to 52 ohm.

.subckt channel_section a b

* series arm
Lext     a    s1    0.61n      $ 1.22 x 0.5 nH
Rdc      s1   s2    0.08       $ 0.96 ohm of copper over twelve sections
Rskin1   s2   s3    0.68       $ skin branch, corner 0.25 GHz
Lskin1   s2   s3    0.43n
Rskin2   s3   s4    1.46       $ skin branch, corner 1.2 GHz
Lskin2   s3   s4    0.19n
Rskin3   s4   b     3.2        $ skin branch, corner 6.3 GHz
Lskin3   s4   b     0.081n

* half shunt arm at a
Ca       a    0     82f        $ half of 0.164 pF
Rdiel1a  a    d1a   4100       $ dielectric branch, corner 0.97 GHz
Cdiel1a  d1a  0     40f
Rdiel2a  a    d2a   820        $ corner 4.9 GHz
Cdiel2a  d2a  0     40f
Rdiel3a  a    d3a   158        $ corner 25 GHz
Cdiel3a  d3a  0     40f

* half shunt arm at b
Cb       b    0     82f
Rdiel1b  b    d1b   4100
Cdiel1b  d1b  0     40f
Rdiel2b  b    d2b   820
Cdiel2b  d2b  0     40f
Rdiel3b  b    d3b   158
Cdiel3b  d3b  0     40f

.ends channel_section

* ------------------------------------------------------------------------------
* Connector
* ------------------------------------------------------------------------------

.subckt channel_connector a b
Ca       a    0     75f        $ pin and pad capacitance, 52 ohm with 0.4 nH
Lpin     a    b     0.4n       $ pin inductance, 8 ps
Cb       b    0     75f
.ends channel_connector

* ------------------------------------------------------------------------------
* One single-ended 50 ohm line
* ------------------------------------------------------------------------------
* Each stretch puts its bulk delay in a lossless T line behind its share of
* the loss sections. The connector sits 1.67 ns into the 2.50 ns line, so a
* reflection between it and the far pad returns 1.7 ns after the edge.

.subckt channel_line in out
Xsection1  in  t1   channel_section
Xsection2  t1  t2   channel_section
Xsection3  t2  t3   channel_section
Xsection4  t3  t4   channel_section
Xsection5  t4  t5   channel_section
Xsection6  t5  t6   channel_section
Xsection7  t6  t7   channel_section
Xsection8  t7  t8   channel_section
Tnear      t8  0    t9  0  z0=50  td=1555p  rel=10
Xconnector t9  t10  channel_connector
Xsection9  t10 t11  channel_section
Xsection10 t11 t12  channel_section
Xsection11 t12 t13  channel_section
Xsection12 t13 t14  channel_section
Tfar       t14 0    out 0  z0=50  td=775p   rel=10
.ends channel_line

* ------------------------------------------------------------------------------
* Differential channel
* ------------------------------------------------------------------------------

.subckt channel inp inn outp outn
Xlinep   inp  outp  channel_line
Xlinen   inn  outn  channel_line
.ends channel

* ------------------------------------------------------------------------------
* Pad and ESD
* ------------------------------------------------------------------------------

.subckt pad_esd pad
Cpad     pad  0     200f       $ pad, ESD diodes and bump
.ends pad_esd

* ------------------------------------------------------------------------------
* Far-end termination
* ------------------------------------------------------------------------------

.subckt far_term outp outn
Rtermp   outp tap   50         $ 100 ohm differential
Rtermn   outn tap   50
Ctap     tap  0     10p        $ centre tap, common-mode return
.ends far_term
