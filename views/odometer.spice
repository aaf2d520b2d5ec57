* odometer, written by 'hatchmeter emit' from design.json; edit the spec, not this file
.subckt odometer VDD VSS VOUT SENSE VREF IBIAS EN COUNT[3] COUNT[2] COUNT[1] COUNT[0]

* pass pair, the sense segments in normal operation
XPASS VDD VDD VSS VOUT GATE GATE VOUT VDD VDD VDD VDD pass_pair

* bias diode
XMB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1

* tail
XMT1 TAIL IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XMT2 TAIL IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XMT3 TAIL IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1

* input, feedback
XM1 N1 FB TAIL VSS sg13_hv_nmos w=22.44u l=2u ng=2

* input, reference
XM2 GATE VREF TAIL VSS sg13_hv_nmos w=22.44u l=2u ng=2

* mirror diode
XM3 N1 N1 VDD VDD sg13_hv_pmos w=16.99u l=4u ng=1

* mirror output
XM4 GATE N1 VDD VDD sg13_hv_pmos w=16.99u l=4u ng=1

* output
XCO1 VOUT VSS cap_cmim w=75u l=75u
XCO2 VOUT VSS cap_cmim w=75u l=75u
XCO3 VOUT VSS cap_cmim w=75u l=75u
XCO4 VOUT VSS cap_cmim w=75u l=75u
XCO5 VOUT VSS cap_cmim w=75u l=75u

* divider top
XR1 SENSE FB VSS rppd w=1u l=230.5u

* divider bottom
XR2A FB R2A VSS rppd w=1u l=230.5u
XR2B R2A R2B VSS rppd w=1u l=230.5u
XR2C R2B VSS VSS rppd w=1u l=230.5u

* minimum load
XML1 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML2 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML3 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML4 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML5 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML6 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML7 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML8 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML9 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML10 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML11 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML12 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML13 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML14 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML15 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML16 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML17 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML18 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML19 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML20 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML21 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML22 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1
XML23 VOUT IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1

* Miller
XCC GATE VOUT cap_cmim w=52.1u l=52.1u

* bias sense
XMNX NB IBIAS VSS VSS sg13_hv_nmos w=6.42u l=4u ng=1

* bias sense load
XMPW NB VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1

* pull-up inverter
XMPI PUG NB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMNI PUG NB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* gate pull-up
XMPU GATE PUG VDD VDD sg13_hv_pmos w=1u l=1u ng=1

* the sensor path (EN, COUNT) is not built yet
.ends
