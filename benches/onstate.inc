* MIXER ON-STATE EQUIVALENT
* Each TIA input sees one path of the mixer: a switch of the mixer's size held on at the
* gate voltage of the coupled LO pulse, the LNTA Norton resistor of 4 x 2k returned
* through 10 nF, and the charge that the RF node capacitance brings from the previous
* phase, f_lo crf (Vk - Vprevious). crf is the LNTA's 0.2 pF, the four switches at the
* RF node (55 fF, junctions and overlap, one on) and 35 fF of wire. The held-on gate is
* VGB plus 0.61 VDD, the coupled LO pulse measured at typical (0.64 slow, 0.59 fast).
* The Norton currents take magnitude ain and the phases of sideband sb (1 above the LO,
* -1 below). rnoisy=0 takes the LNTA resistor noise out, which
* belongs to the LNTA. srcon=0 holds the switches off, leaving the TIA inputs unloaded.
.param flo=2e9
.param crf={0.2p+55f+35f}
.param gcs={flo*crf}
.param von={0.61*vdd}
.param srcon=1

bgate gon 0 v={srcon}*(v(vgb)+{von})

xs0 inip gon n0 0 sg13_lv_nmos w=20u l=0.13u ng=10
rn0 n0 r0 8k noisy={rnoisy}
cn0 r0 0 10n
gq0 n0 0 n0 n3 {gcs}
is0 0 n0 dc 0 ac {ain} 0

xs1 inqp gon n1 0 sg13_lv_nmos w=20u l=0.13u ng=10
rn1 n1 r1 8k noisy={rnoisy}
cn1 r1 0 10n
gq1 n1 0 n1 n0 {gcs}
is1 0 n1 dc 0 ac {ain} {90*sb}

xs2 inin gon n2 0 sg13_lv_nmos w=20u l=0.13u ng=10
rn2 n2 r2 8k noisy={rnoisy}
cn2 r2 0 10n
gq2 n2 0 n2 n1 {gcs}
is2 0 n2 dc 0 ac {ain} 180

xs3 inqn gon n3 0 sg13_lv_nmos w=20u l=0.13u ng=10
rn3 n3 r3 8k noisy={rnoisy}
cn3 r3 0 10n
gq3 n3 0 n3 n2 {gcs}
is3 0 n3 dc 0 ac {ain} {180+90*sb}
