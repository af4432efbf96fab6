* ----------------------------------------------------------------------------
* lna_step.spice    gain step: a matched 12 dB pi between two coupling caps
* ----------------------------------------------------------------------------
* STEP = 0, STEPB = 1: full gain, the bypass MB on and both shunt switches
* off. STEP = 1, STEPB = 0: the step, MB off and the shunt arms on. The pi
* is matched to 50 ohm at tt, so the follower sees about 50 ohm in both
* states; the step still follows rsil's absolute value against the outer
* 50 ohm, through the follower's 10 to 22 ohm, and is centred at tt.
* Every node between the two capacitors sits at VSS through the string
* XRP, so each switch that is on has Vgs = VDD, and RFOUT has no DC path
* into the IP.
.subckt lna_step OUT RFOUT VSS STEP STEPB

* coupling: six 75 um units each, about 50 pF, so the pair in series equals
* the former Cout; bottom plates (MINUS) on the inner nodes A and B
XCA1 OUT A cap_cmim w=75u l=75u
XCA2 OUT A cap_cmim w=75u l=75u
XCA3 OUT A cap_cmim w=75u l=75u
XCA4 OUT A cap_cmim w=75u l=75u
XCA5 OUT A cap_cmim w=75u l=75u
XCA6 OUT A cap_cmim w=75u l=75u
XCB1 RFOUT B cap_cmim w=75u l=75u
XCB2 RFOUT B cap_cmim w=75u l=75u
XCB3 RFOUT B cap_cmim w=75u l=75u
XCB4 RFOUT B cap_cmim w=75u l=75u
XCB5 RFOUT B cap_cmim w=75u l=75u
XCB6 RFOUT B cap_cmim w=75u l=75u

* attenuator arms, all from one unit of 4 um by 10.4 um (about 20 ohm at
* tt), so that their ratio holds while rsil moves the step by corner
* series arm: five units, about 102 ohm; the step is centred at tt with the
* bypass's and the off switches' loss in the full-gain state
XRS1 A S1 VSS rsil w=4u l=10.4u
XRS2 S1 S2 VSS rsil w=4u l=10.4u
XRS3 S2 S3 VSS rsil w=4u l=10.4u
XRS4 S3 S4 VSS rsil w=4u l=10.4u
XRS5 S4 B VSS rsil w=4u l=10.4u
* shunt arms: four units each, about 82 ohm, and the switch's Ron, with the
* resistors on the signal side so that an off switch's junction sits
* behind them
XRA1 A A1 VSS rsil w=4u l=10.4u
XRA2 A1 A2 VSS rsil w=4u l=10.4u
XRA3 A2 A3 VSS rsil w=4u l=10.4u
XRA4 A3 SA VSS rsil w=4u l=10.4u
XRB1 B B1 VSS rsil w=4u l=10.4u
XRB2 B1 B2 VSS rsil w=4u l=10.4u
XRB3 B2 B3 VSS rsil w=4u l=10.4u
XRB4 B3 SB VSS rsil w=4u l=10.4u

* bypass: 600 um in 10 um fingers, about 0.7 ohm at tt; 800 um cut Ron
* but its junctions on A and B cost more at 2.2 GHz at ss_hot
XMB A GB B VSS sg13_lv_nmos w=600u l=0.13u ng=60
* shunt switches: 70 um, about 6 ohm; smaller ones cost less in full gain
* but widen the step's spread, since Ron falls with rsil at ff_cold
XMSA SA GA VSS VSS sg13_lv_nmos w=70u l=0.13u ng=7
XMSB SB GC VSS VSS sg13_lv_nmos w=70u l=0.13u ng=7

* gate resistors: seven units of 0.5 um by 100 um each, about 9.7 kOhm,
* so that a gate follows its channel across the band and settles in about
* 15 ns
XRG1 STEPB GB1 VSS rsil w=0.5u l=100u
XRG2 GB1 GB2 VSS rsil w=0.5u l=100u
XRG3 GB2 GB3 VSS rsil w=0.5u l=100u
XRG4 GB3 GB4 VSS rsil w=0.5u l=100u
XRG5 GB4 GB5 VSS rsil w=0.5u l=100u
XRG6 GB5 GB6 VSS rsil w=0.5u l=100u
XRG7 GB6 GB VSS rsil w=0.5u l=100u
XRH1 STEP GA1 VSS rsil w=0.5u l=100u
XRH2 GA1 GA2 VSS rsil w=0.5u l=100u
XRH3 GA2 GA3 VSS rsil w=0.5u l=100u
XRH4 GA3 GA4 VSS rsil w=0.5u l=100u
XRH5 GA4 GA5 VSS rsil w=0.5u l=100u
XRH6 GA5 GA6 VSS rsil w=0.5u l=100u
XRH7 GA6 GA VSS rsil w=0.5u l=100u
XRK1 STEP GC1 VSS rsil w=0.5u l=100u
XRK2 GC1 GC2 VSS rsil w=0.5u l=100u
XRK3 GC2 GC3 VSS rsil w=0.5u l=100u
XRK4 GC3 GC4 VSS rsil w=0.5u l=100u
XRK5 GC4 GC5 VSS rsil w=0.5u l=100u
XRK6 GC5 GC6 VSS rsil w=0.5u l=100u
XRK7 GC6 GC VSS rsil w=0.5u l=100u

* DC level of every node between the capacitors: five of the same units,
* about 7 kOhm from B to VSS; a longer string loads B with more of its own
* capacitance than it saves in conductance
XRP1 B PD1 VSS rsil w=0.5u l=100u
XRP2 PD1 PD2 VSS rsil w=0.5u l=100u
XRP3 PD2 PD3 VSS rsil w=0.5u l=100u
XRP4 PD3 PD4 VSS rsil w=0.5u l=100u
XRP5 PD4 VSS VSS rsil w=0.5u l=100u

.ends lna_step
