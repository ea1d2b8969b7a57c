* ------------------------------------------------------------------------------
* channel.sp        board channel, pad and ESD, far-end termination
* ------------------------------------------------------------------------------
* Bench elements: no rscale or cscale here, because the channel is the same
* test environment at every corner.

* ------------------------------------------------------------------------------
* Trace section, pi form
* ------------------------------------------------------------------------------
* Five sections hold 50 ps of the trace and all of its loss. Each series arm
* carries the skin branches and each half shunt arm the dielectric branches,
* so neighbouring sections merge into full shunt arms.
* The dielectric branches add up to more shunt capacitance than Ca below 10 GHz,
* so the series arm is 1.19 times and the shunt arm 1/1.19 times a plain 50 ohm
* split. That puts the image impedance at 48 to 52 ohm from 1 to 8 GHz and
* leaves the loss and delay of each section as they were.

.subckt channel_section a b

* series arm
Lext     a    s1    0.595n     $ 1.19 x 0.5 nH, 10 ps a section with Ca
Rdc      s1   s2    0.36       $ 1.8 ohm of copper over five sections
Rskin1   s2   s3    3.0        $ skin branch, corner 0.50 GHz
Lskin1   s2   s3    0.95n
Rskin2   s3   s4    6.5        $ skin branch, corner 2.5 GHz
Lskin2   s3   s4    0.42n
Rskin3   s4   b     14.3       $ skin branch, corner 12.6 GHz
Lskin3   s4   b     0.18n

* half shunt arm at a
Ca       a    0     84f        $ half of 0.168 pF
Rdiel1a  a    d1a   2140       $ dielectric branch, corner 0.98 GHz
Cdiel1a  d1a  0     76f        $ equal C with R in steps of 5 keeps G near f
Rdiel2a  a    d2a   430        $ corner 4.9 GHz
Cdiel2a  d2a  0     76f
Rdiel3a  a    d3a   83         $ corner 25 GHz
Cdiel3a  d3a  0     76f

* half shunt arm at b
Cb       b    0     84f
Rdiel1b  b    d1b   2140
Cdiel1b  d1b  0     76f
Rdiel2b  b    d2b   430
Cdiel2b  d2b  0     76f
Rdiel3b  b    d3b   83
Cdiel3b  d3b  0     76f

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
* The bulk delay is a lossless T line behind the ladder, because LTRA stalls in
* transient and TXL and CPL give no valid AC result. The total delay is kept
* near 0.5 ns, shorter than a board of this loss would have, to keep the lane
* transient short.

.subckt channel_line in out
Xsection1  in  t1   channel_section
Xsection2  t1  t2   channel_section
Xsection3  t2  t3   channel_section
Xsection4  t3  t4   channel_section
Xsection5  t4  t5   channel_section
Tdelay     t5  0    t6  0  z0=50  td=410p  rel=10   $ phase delay 0.5 ns at 8 GHz
Xconnector t6  out  channel_connector
.ends channel_line

* ------------------------------------------------------------------------------
* Differential channel
* ------------------------------------------------------------------------------
* The two lines are identical and uncoupled. This keeps the model simple, and
* the differential loss then equals the loss of one line between 50 ohm ports.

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
