* trim_bank: offset-binary switched cap_cmim bank on one tank, with two half-step units

* A group of identical sub-units on both tank nodes. Each side of a sub-unit is a cap_cmim to its
* own switched node. The nmos switch grounds that node when the group is on, and a weak pmos holds
* it at the park level (0.7 vdd) when off. An off node follows the tank by about 0.6 of its swing,
* so parking it at vdd would lift it 0.23 V above vdd at fast_hot and forward the pull-up's drain.
* m stands for the repeated sub-units of the drawn array, which keeps the deck small and makes
* every group exactly a multiple of one sub-unit. Copies made with m share one mismatch draw, so
* the bank's step errors read pessimistic in mismatch runs.
.subckt trim_unit p n ctrl park vdd vss mult=1 wdrv=0.3u
* 1.3 um square, near the smallest cap_cmim, so one sub-unit is the half step
XCp p a cap_cmim w=1.3u l=1.3u m={mult}
XCn n b cap_cmim w=1.3u l=1.3u m={mult}
* 0.5 um switch, about 1.3 kohm on against 14 kohm of reactance
XMa a g vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u m={mult}
XMb b g vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u m={mult}

* pulls to the park level, 0.2 to 0.4 Mohm with 0.7 vdd of drive
* The park pmos must still be on at ss and -20 C, or an off node crawls up from 0 V for tens of
* ns and its junction moves the tank under the compares and the held state. This size settles a
* node within about 5 ns at every corner and leaves an all-off bank a Q near 4, as the first
* cut's pull-ups from vdd did.
XMua a g park vdd sg13_lv_pmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u m={mult}
XMub b g park vdd sg13_lv_pmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u m={mult}

* local driver
XMn1 gb ctrl vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMp1 gb ctrl vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMn2 g gb vss vss sg13_lv_nmos w={wdrv} l=0.13u as={0.3e-6*wdrv} ad={0.3e-6*wdrv} ps={2*wdrv+0.6e-6} pd={2*wdrv+0.6e-6}
XMp2 g gb vdd vdd sg13_lv_pmos w={2*wdrv} l=0.13u as={0.6e-6*wdrv} ad={0.6e-6*wdrv} ps={4*wdrv+0.6e-6} pd={4*wdrv+0.6e-6}
.ends trim_unit

* A step of the code is two sub-units, so the half units below are exactly half a step, with the
* same parasitics. The step is about 0.2% of the tank, so +/-15.5 steps reach about 3%.
.subckt trim_bank p n d4 d3 d2 d1 d0 hf hs vdd vss
Xd0 p n d0 park vdd vss trim_unit mult=2 wdrv=0.3u
Xd1 p n d1 park vdd vss trim_unit mult=4 wdrv=0.3u
Xd2 p n d2 park vdd vss trim_unit mult=8 wdrv=0.6u
Xd3 p n d3 park vdd vss trim_unit mult=16 wdrv=1.2u
Xd4 p n d4 park vdd vss trim_unit mult=32 wdrv=2.4u

* fixed half, on in the reference bank and off in the trimmed one
Xhf p n hf park vdd vss trim_unit mult=1 wdrv=0.3u

* switched half, on in the reference bank while the detector runs, so each compare reads half a
* step below the code and the search rounds
Xhs p n hs park vdd vss trim_unit mult=1 wdrv=0.3u

* park level, 0.7 vdd from rppd of about 13 and 29 kohm with 150 fF to vss
* An off node swings about 0.25 V around it at fast_hot, so it stays between 0.6 V and vdd.
XRpark1 vdd park vss rppd w=0.5u l=24u b=0
XRpark2 park vss vss rppd w=0.5u l=56u b=0
XCpark park vss cap_cmim w=10u l=10u
.ends trim_bank
