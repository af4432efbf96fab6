lna_step block bench
* ----------------------------------------------------------------------------
* step_block.sp    S-parameters of lna_step alone in both states
* ----------------------------------------------------------------------------
* The step bench's four sweeps with the block between two 50 ohm ports,
* OUT on port 1 and RFOUT on port 2; post.step reads the same files.
.include ../spice/lna_step.spice

* gain-step pins from one code, 0 to 3, STEP its high bit and STEPB its low:
* 1 is full gain, 2 the step
.param atten=1 stp={floor(atten/2)} stpb={atten-2*floor(atten/2)}
VSTEP stp 0 {vdd*stp}
VSTEPB stpb 0 {vdd*stpb}

* ports: 2 V EMF behind 50 ohm, so the incident wave is 1 V
V1 e1 0 dc 0 ac {drive1}
R1 e1 p1 50
V2 e2 0 dc 0 ac {drive2}
R2 e2 p2 50
XSTEP p1 p2 0 stp stpb lna_step

.param drive1=2 drive2=0
.control
save v(p1) v(p2)
set wr_singlescale
set wr_vecnames
ac dec 40 10meg 10g
wrdata full_port1.txt v(p1) v(p2)
alterparam drive1=0
alterparam drive2=2
reset
ac dec 40 10meg 10g
wrdata full_port2.txt v(p1) v(p2)
alterparam atten=2
alterparam drive1=2
alterparam drive2=0
reset
ac dec 40 10meg 10g
wrdata step_port1.txt v(p1) v(p2)
alterparam drive1=0
alterparam drive2=2
reset
ac dec 40 10meg 10g
wrdata step_port2.txt v(p1) v(p2)
.endc
.end
