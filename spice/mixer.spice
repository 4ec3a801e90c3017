.subckt mixer RF D0 D90 D180 D270 VGB INIP INQP ININ INQN VSS

* SWITCHES
xm0 RF G0 INIP VSS sg13_lv_nmos w=20u l=0.13u ng=10   ; 2 um fingers, Ron 84 ohm at slow
xm90 RF G90 INQP VSS sg13_lv_nmos w=20u l=0.13u ng=10
xm180 RF G180 ININ VSS sg13_lv_nmos w=20u l=0.13u ng=10
xm270 RF G270 INQN VSS sg13_lv_nmos w=20u l=0.13u ng=10

* GATE COUPLING
* Cc is about 4x the on-state gate (32 fF) rather than 8x. The gate is only 19 fF over most of
* its swing and the driver overshoots its rails, so 8x put the Vgs peak at 1.28 V at fast.
* With VGB and VCM from the bias block, 120 fF gives an on-state Vgs of 0.91, 1.02 and
* 1.12 V and peaks of 1.02, 1.09 and 1.19 V at slow, tt and fast (mixer_tb).
* Top plate on the gate, so the bottom-plate parasitic loads the driver instead of the gate.
xc0 G0 D0 cap_cmim w=8.94u l=8.94u   ; 120 fF
xc90 G90 D90 cap_cmim w=8.94u l=8.94u
xc180 G180 D180 cap_cmim w=8.94u l=8.94u
xc270 G270 D270 cap_cmim w=8.94u l=8.94u

* GATE BIAS
xr0 G0 VGB VSS rppd w=0.5u l=130u   ; 67 kOhm, 10 ns with Cc and the gate
xr90 G90 VGB VSS rppd w=0.5u l=130u
xr180 G180 VGB VSS rppd w=0.5u l=130u
xr270 G270 VGB VSS rppd w=0.5u l=130u

* ESTIMATED WIRING
cw0 D0 VSS 4f   ; Cc bottom plate and route from the driver
cw90 D90 VSS 4f
cw180 D180 VSS 4f
cw270 D270 VSS 4f
cwrf RF VSS 5f   ; star to the four drains

.ends mixer
