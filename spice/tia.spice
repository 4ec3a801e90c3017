.subckt tia VDD VSS INP INN GP GN XP XN OUTP OUTN CMS CMG VCM VPRE PD PDB BYP

* SUPPLY HEADER
xhdr  vsp VPRE  VDD VDD sg13_lv_pmos w=84u l=0.13u ng=28  ; 28 of 48 header fingers, triode at slow
xtrim vsp vtrim VDD VDD sg13_lv_pmos w=60u l=0.13u ng=20  ; 20 of 48, can still shed about 30 % at balance
xvsp  vsp PD    VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; defines vsp in power-down

* P HALF
xpp  XP GP vsp vsp sg13_lv_pmos w=216u l=0.5u ng=24  ; at 0.5u the threshold is lower than at minimum L
xnp  XP GP VSS VSS sg13_lv_nmos w=33.6u l=0.5u ng=24 ; gm with the PMOS about 5.8m, G near 28
xrtp XP INP VSS rppd w=1u l=19u                       ; RT 4.95k
xcip INP VSS cap_cmim w=45.4u l=45.4u m=4              ; Cin 12.4p, four units in common centroid with xcin
xclp XP VSS cap_cmim w=18.65u l=18.65u m=4             ; CL 2.09p, four units likewise
xrop XP OUTP VSS rppd w=1u l=8.25u                    ; Ro 2.15k, third pole with Co and the ADC
xcop OUTP VSS cap_cmim w=11.7u l=11.7u m=4             ; Co 0.82p, four units likewise
xbyp XP BYP INP VSS sg13_lv_nmos w=40u l=0.13u ng=8   ; RT bypass, a few hundred ohm even at slow
xdmp INP bypb INP VSS sg13_lv_nmos w=20u l=0.13u ng=4  ; half-size dummies take back the bypass
xdxp XP bypb XP VSS sg13_lv_nmos w=20u l=0.13u ng=4    ; charge that each side gets at release
xclmp XP PD VSS VSS sg13_lv_nmos w=1u l=0.13u          ; power-down clamp

* N HALF
xpn  XN GN vsp vsp sg13_lv_pmos w=216u l=0.5u ng=24
xnn  XN GN VSS VSS sg13_lv_nmos w=33.6u l=0.5u ng=24
xrtn XN INN VSS rppd w=1u l=19u
xcin INN VSS cap_cmim w=45.4u l=45.4u m=4
xcln XN VSS cap_cmim w=18.65u l=18.65u m=4
xron XN OUTN VSS rppd w=1u l=8.25u
xcon OUTN VSS cap_cmim w=11.7u l=11.7u m=4
xbyn XN BYP INN VSS sg13_lv_nmos w=40u l=0.13u ng=8
xdmn INN bypb INN VSS sg13_lv_nmos w=20u l=0.13u ng=4
xdxn XN bypb XN VSS sg13_lv_nmos w=20u l=0.13u ng=4
xclmn XN PD VSS VSS sg13_lv_nmos w=1u l=0.13u

* CM SENSE
xrcp XP CMS VSS rppd w=0.5u l=195u                    ; RCM 100k
xrcn XN CMS VSS rppd w=0.5u l=195u

* CMFB AMPLIFIER
* GP, GN and CMG are the amplifier inputs, wired to INP, INN and CMS one level up, so a
* testbench can break each loop there.
* The pair has no tail: both gates sit at VCM, so the VCM density sets its current. At
* L = 3 um that is a third of what 1 um gave, which keeps the CM crossover near 2 MHz
* against the wide trim.
xm1 dio   CMG VSS VSS sg13_lv_nmos w=1u l=3u
xm2 vtrim VCM VSS VSS sg13_lv_nmos w=1u l=3u
xm3 dio   dio VDD VDD sg13_lv_pmos w=4u l=3u
xm4 vtrim dio VDD VDD sg13_lv_pmos w=4u l=3u
xdio dio PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; defines dio in power-down
xcc vtrim VDD cap_cmim w=36.5u l=36.5u                  ; 2p, CM crossover well below the TIA poles

* TRIM PRESET AND BYPASS COMPLEMENT
* While BYP is high the trim gate is held at VPRE, where header and trim together match
* the bias replica, so the CM loop starts near balance instead of slewing from a rail.
* In power-down VPRE is at VDD, which also turns the trim off.
xbi1 bypb BYP VDD VDD sg13_lv_pmos w=2u l=0.13u
xbi2 bypb BYP VSS VSS sg13_lv_nmos w=1u l=0.13u
xtgn vtrim BYP  VPRE VSS sg13_lv_nmos w=2u l=0.13u
xtgp vtrim bypb VPRE VDD sg13_lv_pmos w=2u l=0.13u
.ends
