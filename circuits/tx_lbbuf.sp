* ------------------------------------------------------------------------------
* tx_lbbuf.sp       loopback route with enable and repeaters
* ------------------------------------------------------------------------------

.subckt tx_lbbuf in en out vdd vss

* ------------------------------------------------------------------------------
* Enable gate
* ------------------------------------------------------------------------------
* Data enters on the device next to the output, as in the tap NAND2.
Nnga   a0     in     gmid   vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n  $ 8n/6p: series pull-down, rise matches fall into 4.3 fF
Nngb   gmid   en     vss    vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n
Npga   a0     in     vdd    vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Npgb   a0     en     vdd    vdd  pmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n

* ------------------------------------------------------------------------------
* Route, 100 um in four pi sections
* ------------------------------------------------------------------------------
* The gate and repeaters are SLVT, because with RVT devices single-UI pulses
* collapsed on the route at ss with doubled wire load.

* section 1
Cs1a   a0       vss  {2.15f*cscale}
Rs1    a0       w1       {808*rscale}
Cs1b   w1       vss  {2.15f*cscale}
Nnr1   a1     w1     vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n  $ 6n/7p: equal edges into the next section
Npr1   a1     w1     vdd    vdd  pmos_slvt  l=20n nfin=7  asej=5.103e-15 adej=5.103e-15 psej=378n pdej=378n

* section 2
Cs2a   a1       vss  {2.15f*cscale}
Rs2    a1       w2       {808*rscale}
Cs2b   w2       vss  {2.15f*cscale}
Nnr2   a2     w2     vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Npr2   a2     w2     vdd    vdd  pmos_slvt  l=20n nfin=7  asej=5.103e-15 adej=5.103e-15 psej=378n pdej=378n

* section 3
Cs3a   a2       vss  {2.15f*cscale}
Rs3    a2       w3       {808*rscale}
Cs3b   w3       vss  {2.15f*cscale}
Nnr3   a3     w3     vss    vss  nmos_slvt  l=20n nfin=6  asej=4.374e-15 adej=4.374e-15 psej=324n pdej=324n
Npr3   a3     w3     vdd    vdd  pmos_slvt  l=20n nfin=7  asej=5.103e-15 adej=5.103e-15 psej=378n pdej=378n

* section 4
Cs4a   a3       vss  {2.15f*cscale}
Rs4    a3       w4       {808*rscale}
Cs4b   w4       vss  {2.15f*cscale}
Nnb1   b4     w4     vss    vss  nmos_slvt  l=20n nfin=4  asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n  $ 4n/5p: light load on the last section
Npb1   b4     w4     vdd    vdd  pmos_slvt  l=20n nfin=5  asej=3.645e-15 adej=3.645e-15 psej=270n pdej=270n
Nnb2   out    b4     vss    vss  nmos_slvt  l=20n nfin=8  asej=5.832e-15 adej=5.832e-15 psej=432n pdej=432n  $ 8n/9p: drives four sampler input pairs
Npb2   out    b4     vdd    vdd  pmos_slvt  l=20n nfin=9  asej=6.561e-15 adej=6.561e-15 psej=486n pdej=486n

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
* Nodes inside series stacks are shared diffusion and carry no wire.
Cw_a0       a0       vss  {0.15f*wl*cscale}
Cw_w1       w1       vss  {0.15f*wl*cscale}
Cw_a1       a1       vss  {0.15f*wl*cscale}
Cw_w2       w2       vss  {0.15f*wl*cscale}
Cw_a2       a2       vss  {0.15f*wl*cscale}
Cw_w3       w3       vss  {0.15f*wl*cscale}
Cw_a3       a3       vss  {0.15f*wl*cscale}
Cw_w4       w4       vss  {0.15f*wl*cscale}
Cw_b4       b4       vss  {0.15f*wl*cscale}
Cw_out      out      vss  {0.15f*wl*cscale}

.ends tx_lbbuf
