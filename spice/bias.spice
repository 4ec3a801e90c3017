.subckt bias VDD VSS PD TMODE VCM VPRE VGB MIXEN TEN PDB PDI BYP CSI CSQ

* CONTROL LOGIC
xi1p pdb0 PD  VDD VDD sg13_lv_pmos w=1u l=0.13u
xi1n pdb0 PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi2p PDI pdb0 VDD VDD sg13_lv_pmos w=2u l=0.13u
xi2n PDI pdb0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xi3p PDB PDI  VDD VDD sg13_lv_pmos w=2u l=0.13u
xi3n PDB PDI  VSS VSS sg13_lv_nmos w=1u l=0.13u
xi4p tmb TMODE VDD VDD sg13_lv_pmos w=1u l=0.13u
xi4n tmb TMODE VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* mixer enable, NOR(PD, TMODE)
xo1p o1    PD    VDD VDD sg13_lv_pmos w=2u l=0.13u
xo2p MIXEN TMODE o1  VDD sg13_lv_pmos w=2u l=0.13u
xo1n MIXEN PD    VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xo2n MIXEN TMODE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi5p mixb MIXEN VDD VDD sg13_lv_pmos w=1u l=0.13u
xi5n mixb MIXEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* test enable, NOR(PD, not TMODE)
xt1p t1  PD  VDD VDD sg13_lv_pmos w=2u l=0.13u
xt2p TEN tmb t1  VDD sg13_lv_pmos w=2u l=0.13u
xt1n TEN PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xt2n TEN tmb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* BETA MULTIPLIER
xn1 vbn vbn VSS VSS sg13_lv_nmos w=1u l=0.5u             ; one unit of TIA NMOS density
xn2 vbp vbn nrb VSS sg13_lv_nmos w=4u l=0.5u             ; K = 4
xrb nrb VSS VSS rppd w=0.5u l=30u                        ; RB, gm of xn1 about 1/RB
xp1 vbn vbp VDD VDD sg13_lv_pmos w=4u l=1u               ; long mirror against VDD steps
xp2 vbp vbp VDD VDD sg13_lv_pmos w=4u l=1u               ; 1:1 with xp1

* start-up
xs1 vbp nst VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; start-up kick, off once running
xs2 nst PDI VDD VDD sg13_lv_pmos w=0.3u l=10u            ; weak pull-up, a fraction of a uA
xs3 nst vbn VSS VSS sg13_lv_nmos w=4u l=0.13u            ; releases xs1 once vbn is up
xs4 nst PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* power-down
xd1 vbp PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
xd2 vbn PDI VSS VSS sg13_lv_nmos w=1u l=0.13u

* VCM REFERENCE
xpc VCM vbp VDD VDD sg13_lv_pmos w=8u l=1u               ; two units of current
xnc VCM VCM VSS VSS sg13_lv_nmos w=2u l=0.5u             ; two units of width, TIA density
xcc VCM VSS cap_cmim w=10u l=10u                         ; holds VCM against gate kick
xd3 VCM PDI VSS VSS sg13_lv_nmos w=1u l=0.13u

* HEADER PRESET REPLICA
* Eight fingers of each TIA half device under eight header fingers, a sixth of a channel.
* The loop holds the replica output at VCM, so VPRE is the header gate that a channel
* needs at this corner, with its trim fingers at VPRE too. With a single finger of each,
* the trim range left at balance spread by 9.5 % of the channel current at one sigma at
* slow, more than the trim could take up.
xhr vspr VPRE VDD  VDD  sg13_lv_pmos w=24u l=0.13u ng=8
xpr rx   rx   vspr vspr sg13_lv_pmos w=72u l=0.5u ng=8
xnr rx   rx   VSS  VSS  sg13_lv_nmos w=11.2u l=0.5u ng=8
* The amplifier pulls VPRE and, through the trim gates, both CMFB capacitors down at
* wake-up. It has two fingers a device: with one, the preset settled 20 to 30 ns later once
* the trim was 20 fingers and its slower CMFB pair no longer helped.
xa  da   rx   VSS VSS sg13_lv_nmos w=16u l=1u ng=2      ; tail-less pair, biased by the VCM density
xb  VPRE VCM  VSS VSS sg13_lv_nmos w=16u l=1u ng=2      ; 115 uA at tt
xpa da   da   VDD VDD sg13_lv_pmos w=64u l=1u ng=2      ; mirror load, 1u for gain
xpb VPRE da   VDD VDD sg13_lv_pmos w=64u l=1u ng=2
xcp VPRE VDD cap_cmim w=30u l=30u                        ; dominant pole of the preset loop
xd4 VPRE PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
xd7 vspr PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; replica nodes defined in power-down
xd8 da   PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xd9 rx   PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* MIXER GATE BIAS
xpg  ng1 vbp VDD VDD sg13_lv_pmos w=8u l=1u              ; two units of current
xpgs VGB mixb ng1 VDD sg13_lv_pmos w=2u l=0.13u
xrg  VGB ng2 VSS rppd w=0.5u l=41u                       ; 21k, VGB about VCM + 0.3 V
xng  ng2 ng2 VSS VSS sg13_lv_nmos w=2u l=0.5u           ; a VCM diode under the drop
xcg  VGB VSS cap_cmim w=25u l=25u                        ; absorbs LO kick through Rb
xd5  VGB mixb VSS VSS sg13_lv_nmos w=1u l=0.13u

* RT BYPASS RELEASE
* The bypass holds until both channels have nearly charged to their operating point, seen
* at the CM sense nodes CSI and CSQ. The two sense devices in series conduct as the lower
* of the two and trip 20 to 25 mV below VCM (DC at tt, slow and fast, and at the other
* temperature end of slow and fast), far enough below the level that the channels settle
* to in bypass (3 to 8 mV above VCM) that mismatch can't stop the release, and a watchdog
* backs it up. The release then waits about 60 ns more. In that time each half
* settles the rest in bypass, and the LNTA's coupling capacitor at RF, which charges to
* VCM through the LNTA's output resistance after power-down (10 pF and 2k on the bench),
* draws its current from the diode-connected inverters instead of through RT, where it
* would lift the output CM. Once released, the latch holds until power-down, so the charge
* that the bypass switches return can't bring the bypass back.
xq1  rdya CSI  rdys VSS sg13_lv_nmos w=4.5u l=2u         ; 4u trips 8 mV below VCM, 5u 35 mV
xq2  rdys CSQ  VSS  VSS sg13_lv_nmos w=4.5u l=2u         ; 9 um2 each, offset a few mV
xq3  rdy  VCM  VSS  VSS sg13_lv_nmos w=2u l=2u           ; the VCM density sets the current
xq4  rdya rdya VDD  VDD sg13_lv_pmos w=8u l=2u           ; 16 um2 mirror, under 1 mV of offset
xq5  rdy  rdya VDD  VDD sg13_lv_pmos w=8u l=2u
xq6  rdy  dlb  VDD  VDD sg13_lv_pmos w=0.5u l=2u         ; latch, weaker than the reset
xd6  rdy  PDI  VSS  VSS sg13_lv_nmos w=1u l=0.13u        ; not ready in power-down
xd10 rdya PDB  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u      ; defines the mirror in power-down

* watchdog, releases the bypass should the detector never trip. An rppd and MIM time
* constant holds it within about 30 % over corners (the NOR fell 195, 241 and 313 ns
* after release at fast, tt and slow), where the current-starved ramp it replaces spread
* from 220 to 470 ns and missed wake_tone at slow.
xpts nt1 PDI VDD VDD sg13_lv_pmos w=1u l=0.13u           ; off in power-down, no standing current
xrw  nt1 dly VSS rppd w=0.5u l=310u                      ; 161k
xct  dly VSS cap_cmim w=36.5u l=36.5u                    ; 2p, later than the detector at every corner
xd11 dly PDI VSS VSS sg13_lv_nmos w=1u l=0.13u           ; watchdog restarts in power-down

* release delay, NOR of ready and watchdog into an rppd and MIM delay, which holds within
* about 20 % over the corners where a current-starved stage spread 2.4 to 1
xb1p  nor rdy nb1 VDD sg13_lv_pmos w=2u l=0.13u
xb1p2 nb1 dly VDD VDD sg13_lv_pmos w=2u l=0.13u
xb1n  nor rdy VSS VSS sg13_lv_nmos w=1u l=0.13u
xb1n2 nor dly VSS VSS sg13_lv_nmos w=1u l=0.13u
xrd   nor dlb VSS rppd w=0.5u l=167u                     ; 87k
xcd   dlb VSS cap_cmim w=25.8u l=25.8u                   ; 1p, 60 ns to half VDD
xd12  dlb PDB VDD VDD sg13_lv_pmos w=1u l=0.13u          ; re-arms the bypass at once in power-down
xb2p byb dlb VDD VDD sg13_lv_pmos w=1u l=0.13u
xb2n byb dlb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xb3p BYP byb VDD VDD sg13_lv_pmos w=4u l=0.13u
xb3n BYP byb VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends
