* BASEBAND
* Everything but the mixer and its LO drivers. GIP..GQN and CGI, CGQ are the amplifier
* inputs of the TIA and CM loops, tied to the summing and sense nodes in cowbiq_core;
* the AC testbenches tie them the same way or break a loop there. XIP..XQN are the TIA
* outputs ahead of the output pole, which the window reads.
.subckt cowbiq_bb VDD VSS IREF PD TMODE INJEN INJNEG QSEL INIP INQP ININ INQN
+ OUTIP OUTIN OUTQP OUTQN CMPHI CMPLO VGB MIXEN GIP GIN GQP GQN CSI CGI CSQ CGQ
+ XIP XIN XQP XQN
xbias VDD VSS PD TMODE vcm vpre VGB MIXEN ten pdb pdi byp CSI CSQ bias
xti   VDD VSS INIP ININ GIP GIN XIP XIN OUTIP OUTIN CSI CGI vcm vpre pdi pdb byp tia
xtq   VDD VSS INQP INQN GQP GQN XQP XQN OUTQP OUTQN CSQ CGQ vcm vpre pdi pdb byp tia
xinj  VDD VSS IREF ten INJEN INJNEG INIP ININ INQP INQN vnref injector
xwin  VDD VSS vnref ten QSEL INJNEG XIP XIN XQP XQN CMPHI CMPLO window

* wire loads, estimated
cw1 vcm   VSS 40f
cw2 vpre  VSS 40f
cw3 VGB   VSS 30f
cw4 byp   VSS 40f
cw5 pdi   VSS 40f
cw6 pdb   VSS 40f
cw7 ten   VSS 30f
cw8 vnref VSS 20f
.ends

* WHOLE CORE
.subckt cowbiq_core VDD VSS RF LO0 LO90 LO180 LO270 IREF PD TMODE INJEN INJNEG QSEL
+ OUTIP OUTIN OUTQP OUTQN CMPHI CMPLO
xbb VDD VSS IREF PD TMODE INJEN INJNEG QSEL inip inqp inin inqn OUTIP OUTIN OUTQP OUTQN
+ CMPHI CMPLO vgb mixen inip inin inqp inqn csi csi csq csq xip xin xqp xqn cowbiq_bb
xd0   LO0   mixen d0   VDD VSS lodrv
xd90  LO90  mixen d90  VDD VSS lodrv
xd180 LO180 mixen d180 VDD VSS lodrv
xd270 LO270 mixen d270 VDD VSS lodrv
xmix  RF d0 d90 d180 d270 vgb inip inqp inin inqn VSS mixer

* wire loads, estimated
cw1 RF    VSS 30f
cw2 inip  VSS 30f
cw3 inqp  VSS 30f
cw4 inin  VSS 30f
cw5 inqn  VSS 30f
cw6 mixen VSS 40f
cw7 d0    VSS 10f
cw8 d90   VSS 10f
cw9 d180  VSS 10f
cw10 d270 VSS 10f
.ends
