* Output latch with hysteresis
.subckt outlatch INP INN Q QB SAE VBN VDD VSS

* comparator 1, OUT1 falls when INP is above INN
XA1 D1 INN C1 VSS sg13_lv_nmos w=0.5u l=0.13u
XB1 OUT1 INP C1 VSS sg13_lv_nmos w=0.5u l=0.13u

* mirror at 2:1, so OUT1 stays high until about two thirds of the tail is steered;
* that dead band is the hysteresis, and it holds Q while SAE rises on equal inputs
XM1 D1 D1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XO1 OUT1 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* tail switches, SAE and the state; only the comparator that can flip Q draws current
XS1 C1 SAE G1 VSS sg13_lv_nmos w=0.5u l=0.13u
XG1 G1 QB TAIL VSS sg13_lv_nmos w=0.5u l=0.13u

* park the outputs high while SAE is low
XU1 OUT1 SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XV1 D1 SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* comparator 2, OUT2 falls when INN is above INP
XA2 D2 INP C2 VSS sg13_lv_nmos w=0.5u l=0.13u
XB2 OUT2 INN C2 VSS sg13_lv_nmos w=0.5u l=0.13u
XM2 D2 D2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XO2 OUT2 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XS2 C2 SAE G2 VSS sg13_lv_nmos w=0.5u l=0.13u
XG2 G2 Q TAIL VSS sg13_lv_nmos w=0.5u l=0.13u
XU2 OUT2 SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XV2 D2 SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* one tail source shared by both comparators, a third of a stage tail from the same VBN;
* a full stage tail here put the read current at 0.312 mA with the slice extracted
XT TAIL VBN VSS VSS sg13_lv_nmos w=0.3u l=0.3u

* Q pull-up straight from OUT1, one stage to Q
XPQ Q OUT1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* Q pull-down through one inverter on OUT2
XIP O2B OUT2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN O2B OUT2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNQ Q O2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* keeper, holds Q while both comparators are parked; the long feedback pair
* gives way to the drivers
XKP1 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XKN1 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XKP2 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XKN2 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.5u
.ends outlatch
