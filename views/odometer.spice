* odometer, written by 'hatchmeter emit' from design.json; edit the spec, not this file
.subckt odometer VDD VSS VOUT SENSE VREF IBIAS EN COUNT[3] COUNT[2] COUNT[1] COUNT[0]

* pass pair
XPASS VDD VDD VSS VOUT GATE SGATE SDRAIN VDD VDD RSGATE RSDRAIN pass_pair

* bias diode
XMB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1

* tail
XMT1 TAIL IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMT2 TAIL IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMT3 TAIL IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1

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
XML1 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML2 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML3 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML4 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML5 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML6 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML7 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML8 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML9 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML10 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML11 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML12 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML13 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML14 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML15 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML16 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML17 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML18 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML19 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML20 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML21 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XML22 VOUT IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1

* Miller
XCC GATE VOUT cap_cmim w=48.3u l=48.3u

* bias sense
XMNX NB IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1

* bias sense load
XMPW NB VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1

* pull-up inverter
XMPI PUG NB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMNI PUG NB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* gate pull-up
XMPU GATE PUG VDD VDD sg13_hv_pmos w=1u l=1u ng=1

* enable inverter
XPENB ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNENB ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* measurement switches
XSWD SDRAIN ENB VOUT VSS sg13_hv_nmos w=20u l=0.45u ng=1
XSWGN SGATE ENB GATE VSS sg13_hv_nmos w=4u l=0.45u ng=1
XSWGP SGATE EN GATE VDD sg13_hv_pmos w=8u l=0.45u ng=1
XSWDS SGATE ENB SDRAIN VDD sg13_hv_pmos w=4u l=0.45u ng=1
XSWRG RSGATE EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XSWRD RSDRAIN EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XSWRS RSGATE ENB RSDRAIN VDD sg13_hv_pmos w=4u l=0.45u ng=1

* sink reference
XMSR1 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR2 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR3 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR4 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR5 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR6 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR7 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR8 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR9 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR10 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR11 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR12 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR13 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR14 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR15 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR16 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR17 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR18 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR19 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSR20 SREFX IBIAS VSS VSS sg13_hv_nmos w=1.29u l=1u ng=1
XMSRC SREFC VOUT SREFX VSS sg13_hv_nmos w=20u l=0.45u ng=1
XMSRE SREFP EN SREFC VSS sg13_hv_nmos w=20u l=0.45u ng=1
XMSPD SREFP SREFP VDD VDD sg13_hv_pmos w=8u l=2u ng=1
XMSPOFF SREFP EN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XMSPM1 SREFN SREFP VDD VDD sg13_hv_pmos w=8u l=2u ng=1
XMSPM2 SREFN SREFP VDD VDD sg13_hv_pmos w=8u l=2u ng=1
XMSPM3 SREFN SREFP VDD VDD sg13_hv_pmos w=8u l=2u ng=1
XMSPM4 SREFN SREFP VDD VDD sg13_hv_pmos w=8u l=2u ng=1
XMSND1 SREFN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMSND2 SREFN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMSND3 SREFN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMSND4 SREFN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMSOFF SREFN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* sinks
XMKS1 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR1 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS2 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR2 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS3 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR3 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS4 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR4 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS5 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR5 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS6 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR6 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS7 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR7 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS8 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR8 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS9 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR9 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS10 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR10 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS11 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR11 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS12 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR12 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS13 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR13 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS14 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR14 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS15 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR15 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS16 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR16 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS17 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR17 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS18 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR18 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS19 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR19 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS20 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR20 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS21 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR21 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS22 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR22 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS23 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR23 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS24 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR24 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS25 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR25 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS26 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR26 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS27 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR27 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS28 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR28 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS29 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR29 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS30 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR30 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS31 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR31 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS32 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR32 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS33 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR33 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS34 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR34 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS35 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR35 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKS36 SDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1
XMKR36 RSDRAIN SREFN VSS VSS sg13_hv_nmos w=6.12u l=2u ng=1

* chain supplies
XCSS CSS ENB SDRAIN SDRAIN sg13_hv_pmos w=40u l=0.45u ng=1
XCSSG CSS ENB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XCDS CSS VSS cap_cmim w=57.74u l=57.74u
XCSR CSR ENB RSDRAIN RSDRAIN sg13_hv_pmos w=40u l=0.45u ng=1
XCSRG CSR ENB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XCDR CSR VSS cap_cmim w=57.74u l=57.74u

* start delay
XPST1 ST1 EN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNST1 ST1 EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCST1 ST1 VSS cap_cmim w=40u l=40u
XPST2 ST2 ST1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNST2 ST2 ST1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCST2 ST2 VSS cap_cmim w=40u l=40u
XPST3 ST3 ST2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNST3 ST3 ST2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCST3 ST3 VSS cap_cmim w=40u l=40u
XPST4 ST4 ST3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNST4 ST4 ST3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCST4 ST4 VSS cap_cmim w=40u l=40u
XPST5 ST5 ST4 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNST5 ST5 ST4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCST5 ST5 VSS cap_cmim w=40u l=40u
XPST6 START ST5 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNST6 START ST5 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCST6 START VSS cap_cmim w=40u l=40u

* delay chains
XPSTB STARTB START VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNSTB STARTB START VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPCS1 CS1 START CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS1 CS1 START VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS1 CS1 VSS cap_cmim w=8u l=8u
XPCS2 CS2 CS1 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS2 CS2 CS1 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS2 CS2 VSS cap_cmim w=8u l=8u
XCRS2 CS2 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS3 CS3 CS2 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS3 CS3 CS2 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS3 CS3 VSS cap_cmim w=8u l=8u
XPCS4 CS4 CS3 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS4 CS4 CS3 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS4 CS4 VSS cap_cmim w=8u l=8u
XCRS4 CS4 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS5 CS5 CS4 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS5 CS5 CS4 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS5 CS5 VSS cap_cmim w=8u l=8u
XPCS6 CS6 CS5 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS6 CS6 CS5 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS6 CS6 VSS cap_cmim w=8u l=8u
XCRS6 CS6 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS7 CS7 CS6 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS7 CS7 CS6 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS7 CS7 VSS cap_cmim w=8u l=8u
XPCS8 CS8 CS7 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS8 CS8 CS7 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS8 CS8 VSS cap_cmim w=8u l=8u
XCRS8 CS8 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS9 CS9 CS8 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS9 CS9 CS8 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS9 CS9 VSS cap_cmim w=8u l=8u
XPCS10 CS10 CS9 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS10 CS10 CS9 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS10 CS10 VSS cap_cmim w=8u l=8u
XCRS10 CS10 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS11 CS11 CS10 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS11 CS11 CS10 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS11 CS11 VSS cap_cmim w=8u l=8u
XPCS12 CS12 CS11 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS12 CS12 CS11 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS12 CS12 VSS cap_cmim w=8u l=8u
XCRS12 CS12 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS13 CS13 CS12 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS13 CS13 CS12 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS13 CS13 VSS cap_cmim w=8u l=8u
XPCS14 CS14 CS13 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS14 CS14 CS13 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS14 CS14 VSS cap_cmim w=8u l=8u
XCRS14 CS14 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS15 CS15 CS14 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS15 CS15 CS14 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS15 CS15 VSS cap_cmim w=8u l=8u
XPCS16 CS16 CS15 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS16 CS16 CS15 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS16 CS16 VSS cap_cmim w=8u l=8u
XCRS16 CS16 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS17 CS17 CS16 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS17 CS17 CS16 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS17 CS17 VSS cap_cmim w=8u l=8u
XPCS18 CS18 CS17 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS18 CS18 CS17 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS18 CS18 VSS cap_cmim w=8u l=8u
XCRS18 CS18 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS19 CS19 CS18 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS19 CS19 CS18 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS19 CS19 VSS cap_cmim w=8u l=8u
XPCS20 CS20 CS19 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS20 CS20 CS19 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS20 CS20 VSS cap_cmim w=8u l=8u
XCRS20 CS20 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS21 CS21 CS20 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS21 CS21 CS20 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS21 CS21 VSS cap_cmim w=8u l=8u
XPCS22 CS22 CS21 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS22 CS22 CS21 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS22 CS22 VSS cap_cmim w=8u l=8u
XCRS22 CS22 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS23 CS23 CS22 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS23 CS23 CS22 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS23 CS23 VSS cap_cmim w=8u l=8u
XPCS24 CS24 CS23 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS24 CS24 CS23 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS24 CS24 VSS cap_cmim w=8u l=8u
XCRS24 CS24 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS25 CS25 CS24 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS25 CS25 CS24 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS25 CS25 VSS cap_cmim w=8u l=8u
XPCS26 CS26 CS25 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS26 CS26 CS25 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS26 CS26 VSS cap_cmim w=8u l=8u
XCRS26 CS26 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS27 CS27 CS26 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS27 CS27 CS26 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS27 CS27 VSS cap_cmim w=8u l=8u
XPCS28 CS28 CS27 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS28 CS28 CS27 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS28 CS28 VSS cap_cmim w=8u l=8u
XCRS28 CS28 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS29 CS29 CS28 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS29 CS29 CS28 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS29 CS29 VSS cap_cmim w=8u l=8u
XPCS30 CS30 CS29 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS30 CS30 CS29 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS30 CS30 VSS cap_cmim w=8u l=8u
XCRS30 CS30 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS31 CS31 CS30 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS31 CS31 CS30 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS31 CS31 VSS cap_cmim w=8u l=8u
XPCS32 CS32 CS31 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS32 CS32 CS31 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS32 CS32 VSS cap_cmim w=8u l=8u
XCRS32 CS32 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS33 CS33 CS32 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS33 CS33 CS32 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS33 CS33 VSS cap_cmim w=8u l=8u
XPCS34 CS34 CS33 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS34 CS34 CS33 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS34 CS34 VSS cap_cmim w=8u l=8u
XCRS34 CS34 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS35 CS35 CS34 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS35 CS35 CS34 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS35 CS35 VSS cap_cmim w=8u l=8u
XPCS36 CS36 CS35 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS36 CS36 CS35 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS36 CS36 VSS cap_cmim w=8u l=8u
XCRS36 CS36 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS37 CS37 CS36 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS37 CS37 CS36 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS37 CS37 VSS cap_cmim w=8u l=8u
XPCS38 CS38 CS37 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS38 CS38 CS37 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS38 CS38 VSS cap_cmim w=8u l=8u
XCRS38 CS38 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS39 CS39 CS38 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS39 CS39 CS38 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS39 CS39 VSS cap_cmim w=8u l=8u
XPCS40 CS40 CS39 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS40 CS40 CS39 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS40 CS40 VSS cap_cmim w=8u l=8u
XCRS40 CS40 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS41 CS41 CS40 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS41 CS41 CS40 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS41 CS41 VSS cap_cmim w=8u l=8u
XPCS42 CS42 CS41 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS42 CS42 CS41 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS42 CS42 VSS cap_cmim w=8u l=8u
XCRS42 CS42 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS43 CS43 CS42 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS43 CS43 CS42 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS43 CS43 VSS cap_cmim w=8u l=8u
XPCS44 CS44 CS43 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS44 CS44 CS43 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS44 CS44 VSS cap_cmim w=8u l=8u
XCRS44 CS44 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS45 CS45 CS44 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS45 CS45 CS44 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS45 CS45 VSS cap_cmim w=8u l=8u
XPCS46 CS46 CS45 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS46 CS46 CS45 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS46 CS46 VSS cap_cmim w=8u l=8u
XCRS46 CS46 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS47 CS47 CS46 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS47 CS47 CS46 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS47 CS47 VSS cap_cmim w=8u l=8u
XPCS48 CS48 CS47 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS48 CS48 CS47 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS48 CS48 VSS cap_cmim w=8u l=8u
XCRS48 CS48 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS49 CS49 CS48 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS49 CS49 CS48 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS49 CS49 VSS cap_cmim w=8u l=8u
XPCS50 CS50 CS49 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS50 CS50 CS49 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS50 CS50 VSS cap_cmim w=8u l=8u
XCRS50 CS50 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS51 CS51 CS50 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS51 CS51 CS50 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS51 CS51 VSS cap_cmim w=8u l=8u
XPCS52 CS52 CS51 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS52 CS52 CS51 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS52 CS52 VSS cap_cmim w=8u l=8u
XCRS52 CS52 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS53 CS53 CS52 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS53 CS53 CS52 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS53 CS53 VSS cap_cmim w=8u l=8u
XPCS54 CS54 CS53 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS54 CS54 CS53 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS54 CS54 VSS cap_cmim w=8u l=8u
XCRS54 CS54 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS55 CS55 CS54 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS55 CS55 CS54 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS55 CS55 VSS cap_cmim w=8u l=8u
XPCS56 CS56 CS55 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS56 CS56 CS55 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS56 CS56 VSS cap_cmim w=8u l=8u
XCRS56 CS56 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS57 CS57 CS56 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS57 CS57 CS56 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS57 CS57 VSS cap_cmim w=8u l=8u
XPCS58 CS58 CS57 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS58 CS58 CS57 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS58 CS58 VSS cap_cmim w=8u l=8u
XCRS58 CS58 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS59 CS59 CS58 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS59 CS59 CS58 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS59 CS59 VSS cap_cmim w=8u l=8u
XPCS60 CS60 CS59 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS60 CS60 CS59 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS60 CS60 VSS cap_cmim w=8u l=8u
XCRS60 CS60 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS61 CS61 CS60 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS61 CS61 CS60 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS61 CS61 VSS cap_cmim w=8u l=8u
XPCS62 CS62 CS61 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS62 CS62 CS61 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS62 CS62 VSS cap_cmim w=8u l=8u
XCRS62 CS62 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS63 CS63 CS62 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS63 CS63 CS62 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS63 CS63 VSS cap_cmim w=8u l=8u
XPCS64 CS64 CS63 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS64 CS64 CS63 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS64 CS64 VSS cap_cmim w=8u l=8u
XCRS64 CS64 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS65 CS65 CS64 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS65 CS65 CS64 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS65 CS65 VSS cap_cmim w=8u l=8u
XPCS66 CS66 CS65 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS66 CS66 CS65 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS66 CS66 VSS cap_cmim w=8u l=8u
XCRS66 CS66 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS67 CS67 CS66 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS67 CS67 CS66 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS67 CS67 VSS cap_cmim w=8u l=8u
XPCS68 CS68 CS67 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS68 CS68 CS67 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS68 CS68 VSS cap_cmim w=8u l=8u
XCRS68 CS68 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS69 CS69 CS68 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS69 CS69 CS68 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS69 CS69 VSS cap_cmim w=8u l=8u
XPCS70 CS70 CS69 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS70 CS70 CS69 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS70 CS70 VSS cap_cmim w=8u l=8u
XCRS70 CS70 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS71 CS71 CS70 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS71 CS71 CS70 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS71 CS71 VSS cap_cmim w=8u l=8u
XPCS72 CS72 CS71 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS72 CS72 CS71 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS72 CS72 VSS cap_cmim w=8u l=8u
XCRS72 CS72 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS73 CS73 CS72 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS73 CS73 CS72 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS73 CS73 VSS cap_cmim w=8u l=8u
XPCS74 CS74 CS73 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS74 CS74 CS73 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS74 CS74 VSS cap_cmim w=8u l=8u
XCRS74 CS74 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS75 CS75 CS74 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS75 CS75 CS74 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS75 CS75 VSS cap_cmim w=8u l=8u
XPCS76 CS76 CS75 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS76 CS76 CS75 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS76 CS76 VSS cap_cmim w=8u l=8u
XCRS76 CS76 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS77 CS77 CS76 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS77 CS77 CS76 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS77 CS77 VSS cap_cmim w=8u l=8u
XPCS78 CS78 CS77 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS78 CS78 CS77 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS78 CS78 VSS cap_cmim w=8u l=8u
XCRS78 CS78 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS79 CS79 CS78 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS79 CS79 CS78 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS79 CS79 VSS cap_cmim w=8u l=8u
XPCS80 CS80 CS79 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS80 CS80 CS79 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS80 CS80 VSS cap_cmim w=8u l=8u
XCRS80 CS80 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS81 CS81 CS80 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS81 CS81 CS80 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS81 CS81 VSS cap_cmim w=8u l=8u
XPCS82 CS82 CS81 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS82 CS82 CS81 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS82 CS82 VSS cap_cmim w=8u l=8u
XCRS82 CS82 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS83 CS83 CS82 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS83 CS83 CS82 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS83 CS83 VSS cap_cmim w=8u l=8u
XPCS84 CS84 CS83 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS84 CS84 CS83 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS84 CS84 VSS cap_cmim w=8u l=8u
XCRS84 CS84 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS85 CS85 CS84 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS85 CS85 CS84 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS85 CS85 VSS cap_cmim w=8u l=8u
XPCS86 CS86 CS85 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS86 CS86 CS85 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS86 CS86 VSS cap_cmim w=8u l=8u
XCRS86 CS86 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS87 CS87 CS86 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS87 CS87 CS86 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS87 CS87 VSS cap_cmim w=8u l=8u
XPCS88 CS88 CS87 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS88 CS88 CS87 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS88 CS88 VSS cap_cmim w=8u l=8u
XCRS88 CS88 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS89 CS89 CS88 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS89 CS89 CS88 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS89 CS89 VSS cap_cmim w=8u l=8u
XPCS90 CS90 CS89 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS90 CS90 CS89 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS90 CS90 VSS cap_cmim w=8u l=8u
XCRS90 CS90 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS91 CS91 CS90 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS91 CS91 CS90 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS91 CS91 VSS cap_cmim w=8u l=8u
XPCS92 CS92 CS91 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS92 CS92 CS91 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS92 CS92 VSS cap_cmim w=8u l=8u
XCRS92 CS92 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS93 CS93 CS92 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS93 CS93 CS92 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS93 CS93 VSS cap_cmim w=8u l=8u
XPCS94 CS94 CS93 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS94 CS94 CS93 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS94 CS94 VSS cap_cmim w=8u l=8u
XCRS94 CS94 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCS95 CS95 CS94 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS95 CS95 CS94 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS95 CS95 VSS cap_cmim w=8u l=8u
XPCS96 CS96 CS95 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCS96 CS96 CS95 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLS96 CS96 VSS cap_cmim w=8u l=8u
XCRS96 CS96 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCSX CSX CS96 CSS CSS sg13_hv_pmos w=6u l=1.5u ng=1
XNCSX CSX CS96 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1

* level shifters
XLRS LS ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XLNSA LSB CS96 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XLNSB LS CSX VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XLPSA LSB LS VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XLPSB LS LSB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XPOSB OSB LS VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNOSB OSB LS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPOS OS OSB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNOS OS OSB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* delay chains
XPCR1 CR1 START CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR1 CR1 START VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR1 CR1 VSS cap_cmim w=8u l=8u
XPCR2 CR2 CR1 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR2 CR2 CR1 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR2 CR2 VSS cap_cmim w=8u l=8u
XCRR2 CR2 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR3 CR3 CR2 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR3 CR3 CR2 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR3 CR3 VSS cap_cmim w=8u l=8u
XPCR4 CR4 CR3 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR4 CR4 CR3 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR4 CR4 VSS cap_cmim w=8u l=8u
XCRR4 CR4 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR5 CR5 CR4 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR5 CR5 CR4 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR5 CR5 VSS cap_cmim w=8u l=8u
XPCR6 CR6 CR5 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR6 CR6 CR5 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR6 CR6 VSS cap_cmim w=8u l=8u
XCRR6 CR6 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR7 CR7 CR6 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR7 CR7 CR6 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR7 CR7 VSS cap_cmim w=8u l=8u
XPCR8 CR8 CR7 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR8 CR8 CR7 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR8 CR8 VSS cap_cmim w=8u l=8u
XCRR8 CR8 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR9 CR9 CR8 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR9 CR9 CR8 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR9 CR9 VSS cap_cmim w=8u l=8u
XPCR10 CR10 CR9 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR10 CR10 CR9 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR10 CR10 VSS cap_cmim w=8u l=8u
XCRR10 CR10 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR11 CR11 CR10 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR11 CR11 CR10 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR11 CR11 VSS cap_cmim w=8u l=8u
XPCR12 CR12 CR11 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR12 CR12 CR11 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR12 CR12 VSS cap_cmim w=8u l=8u
XCRR12 CR12 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR13 CR13 CR12 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR13 CR13 CR12 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR13 CR13 VSS cap_cmim w=8u l=8u
XPCR14 CR14 CR13 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR14 CR14 CR13 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR14 CR14 VSS cap_cmim w=8u l=8u
XCRR14 CR14 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR15 CR15 CR14 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR15 CR15 CR14 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR15 CR15 VSS cap_cmim w=8u l=8u
XPCR16 CR16 CR15 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR16 CR16 CR15 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR16 CR16 VSS cap_cmim w=8u l=8u
XCRR16 CR16 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR17 CR17 CR16 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR17 CR17 CR16 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR17 CR17 VSS cap_cmim w=8u l=8u
XPCR18 CR18 CR17 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR18 CR18 CR17 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR18 CR18 VSS cap_cmim w=8u l=8u
XCRR18 CR18 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR19 CR19 CR18 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR19 CR19 CR18 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR19 CR19 VSS cap_cmim w=8u l=8u
XPCR20 CR20 CR19 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR20 CR20 CR19 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR20 CR20 VSS cap_cmim w=8u l=8u
XCRR20 CR20 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR21 CR21 CR20 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR21 CR21 CR20 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR21 CR21 VSS cap_cmim w=8u l=8u
XPCR22 CR22 CR21 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR22 CR22 CR21 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR22 CR22 VSS cap_cmim w=8u l=8u
XCRR22 CR22 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR23 CR23 CR22 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR23 CR23 CR22 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR23 CR23 VSS cap_cmim w=8u l=8u
XPCR24 CR24 CR23 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR24 CR24 CR23 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR24 CR24 VSS cap_cmim w=8u l=8u
XCRR24 CR24 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR25 CR25 CR24 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR25 CR25 CR24 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR25 CR25 VSS cap_cmim w=8u l=8u
XPCR26 CR26 CR25 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR26 CR26 CR25 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR26 CR26 VSS cap_cmim w=8u l=8u
XCRR26 CR26 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR27 CR27 CR26 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR27 CR27 CR26 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR27 CR27 VSS cap_cmim w=8u l=8u
XPCR28 CR28 CR27 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR28 CR28 CR27 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR28 CR28 VSS cap_cmim w=8u l=8u
XCRR28 CR28 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR29 CR29 CR28 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR29 CR29 CR28 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR29 CR29 VSS cap_cmim w=8u l=8u
XPCR30 CR30 CR29 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR30 CR30 CR29 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR30 CR30 VSS cap_cmim w=8u l=8u
XCRR30 CR30 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR31 CR31 CR30 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR31 CR31 CR30 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR31 CR31 VSS cap_cmim w=8u l=8u
XPCR32 CR32 CR31 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR32 CR32 CR31 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR32 CR32 VSS cap_cmim w=8u l=8u
XCRR32 CR32 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR33 CR33 CR32 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR33 CR33 CR32 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR33 CR33 VSS cap_cmim w=8u l=8u
XPCR34 CR34 CR33 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR34 CR34 CR33 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR34 CR34 VSS cap_cmim w=8u l=8u
XCRR34 CR34 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR35 CR35 CR34 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR35 CR35 CR34 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR35 CR35 VSS cap_cmim w=8u l=8u
XPCR36 CR36 CR35 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR36 CR36 CR35 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR36 CR36 VSS cap_cmim w=8u l=8u
XCRR36 CR36 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR37 CR37 CR36 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR37 CR37 CR36 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR37 CR37 VSS cap_cmim w=8u l=8u
XPCR38 CR38 CR37 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR38 CR38 CR37 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR38 CR38 VSS cap_cmim w=8u l=8u
XCRR38 CR38 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR39 CR39 CR38 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR39 CR39 CR38 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR39 CR39 VSS cap_cmim w=8u l=8u
XPCR40 CR40 CR39 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR40 CR40 CR39 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR40 CR40 VSS cap_cmim w=8u l=8u
XCRR40 CR40 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR41 CR41 CR40 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR41 CR41 CR40 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR41 CR41 VSS cap_cmim w=8u l=8u
XPCR42 CR42 CR41 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR42 CR42 CR41 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR42 CR42 VSS cap_cmim w=8u l=8u
XCRR42 CR42 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR43 CR43 CR42 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR43 CR43 CR42 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR43 CR43 VSS cap_cmim w=8u l=8u
XPCR44 CR44 CR43 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR44 CR44 CR43 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR44 CR44 VSS cap_cmim w=8u l=8u
XCRR44 CR44 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR45 CR45 CR44 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR45 CR45 CR44 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR45 CR45 VSS cap_cmim w=8u l=8u
XPCR46 CR46 CR45 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR46 CR46 CR45 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR46 CR46 VSS cap_cmim w=8u l=8u
XCRR46 CR46 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR47 CR47 CR46 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR47 CR47 CR46 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR47 CR47 VSS cap_cmim w=8u l=8u
XPCR48 CR48 CR47 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR48 CR48 CR47 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR48 CR48 VSS cap_cmim w=8u l=8u
XCRR48 CR48 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR49 CR49 CR48 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR49 CR49 CR48 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR49 CR49 VSS cap_cmim w=8u l=8u
XPCR50 CR50 CR49 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR50 CR50 CR49 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR50 CR50 VSS cap_cmim w=8u l=8u
XCRR50 CR50 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR51 CR51 CR50 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR51 CR51 CR50 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR51 CR51 VSS cap_cmim w=8u l=8u
XPCR52 CR52 CR51 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR52 CR52 CR51 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR52 CR52 VSS cap_cmim w=8u l=8u
XCRR52 CR52 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR53 CR53 CR52 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR53 CR53 CR52 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR53 CR53 VSS cap_cmim w=8u l=8u
XPCR54 CR54 CR53 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR54 CR54 CR53 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR54 CR54 VSS cap_cmim w=8u l=8u
XCRR54 CR54 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR55 CR55 CR54 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR55 CR55 CR54 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR55 CR55 VSS cap_cmim w=8u l=8u
XPCR56 CR56 CR55 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR56 CR56 CR55 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR56 CR56 VSS cap_cmim w=8u l=8u
XCRR56 CR56 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR57 CR57 CR56 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR57 CR57 CR56 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR57 CR57 VSS cap_cmim w=8u l=8u
XPCR58 CR58 CR57 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR58 CR58 CR57 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR58 CR58 VSS cap_cmim w=8u l=8u
XCRR58 CR58 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR59 CR59 CR58 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR59 CR59 CR58 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR59 CR59 VSS cap_cmim w=8u l=8u
XPCR60 CR60 CR59 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR60 CR60 CR59 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR60 CR60 VSS cap_cmim w=8u l=8u
XCRR60 CR60 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR61 CR61 CR60 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR61 CR61 CR60 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR61 CR61 VSS cap_cmim w=8u l=8u
XPCR62 CR62 CR61 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR62 CR62 CR61 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR62 CR62 VSS cap_cmim w=8u l=8u
XCRR62 CR62 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR63 CR63 CR62 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR63 CR63 CR62 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR63 CR63 VSS cap_cmim w=8u l=8u
XPCR64 CR64 CR63 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR64 CR64 CR63 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR64 CR64 VSS cap_cmim w=8u l=8u
XCRR64 CR64 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR65 CR65 CR64 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR65 CR65 CR64 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR65 CR65 VSS cap_cmim w=8u l=8u
XPCR66 CR66 CR65 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR66 CR66 CR65 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR66 CR66 VSS cap_cmim w=8u l=8u
XCRR66 CR66 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR67 CR67 CR66 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR67 CR67 CR66 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR67 CR67 VSS cap_cmim w=8u l=8u
XPCR68 CR68 CR67 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR68 CR68 CR67 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR68 CR68 VSS cap_cmim w=8u l=8u
XCRR68 CR68 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR69 CR69 CR68 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR69 CR69 CR68 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR69 CR69 VSS cap_cmim w=8u l=8u
XPCR70 CR70 CR69 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR70 CR70 CR69 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR70 CR70 VSS cap_cmim w=8u l=8u
XCRR70 CR70 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR71 CR71 CR70 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR71 CR71 CR70 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR71 CR71 VSS cap_cmim w=8u l=8u
XPCR72 CR72 CR71 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR72 CR72 CR71 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR72 CR72 VSS cap_cmim w=8u l=8u
XCRR72 CR72 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR73 CR73 CR72 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR73 CR73 CR72 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR73 CR73 VSS cap_cmim w=8u l=8u
XPCR74 CR74 CR73 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR74 CR74 CR73 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR74 CR74 VSS cap_cmim w=8u l=8u
XCRR74 CR74 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR75 CR75 CR74 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR75 CR75 CR74 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR75 CR75 VSS cap_cmim w=8u l=8u
XPCR76 CR76 CR75 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR76 CR76 CR75 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR76 CR76 VSS cap_cmim w=8u l=8u
XCRR76 CR76 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR77 CR77 CR76 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR77 CR77 CR76 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR77 CR77 VSS cap_cmim w=8u l=8u
XPCR78 CR78 CR77 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR78 CR78 CR77 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR78 CR78 VSS cap_cmim w=8u l=8u
XCRR78 CR78 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR79 CR79 CR78 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR79 CR79 CR78 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR79 CR79 VSS cap_cmim w=8u l=8u
XPCR80 CR80 CR79 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR80 CR80 CR79 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR80 CR80 VSS cap_cmim w=8u l=8u
XCRR80 CR80 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR81 CR81 CR80 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR81 CR81 CR80 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR81 CR81 VSS cap_cmim w=8u l=8u
XPCR82 CR82 CR81 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR82 CR82 CR81 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR82 CR82 VSS cap_cmim w=8u l=8u
XCRR82 CR82 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR83 CR83 CR82 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR83 CR83 CR82 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR83 CR83 VSS cap_cmim w=8u l=8u
XPCR84 CR84 CR83 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR84 CR84 CR83 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR84 CR84 VSS cap_cmim w=8u l=8u
XCRR84 CR84 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR85 CR85 CR84 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR85 CR85 CR84 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR85 CR85 VSS cap_cmim w=8u l=8u
XPCR86 CR86 CR85 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR86 CR86 CR85 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR86 CR86 VSS cap_cmim w=8u l=8u
XCRR86 CR86 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR87 CR87 CR86 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR87 CR87 CR86 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR87 CR87 VSS cap_cmim w=8u l=8u
XPCR88 CR88 CR87 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR88 CR88 CR87 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR88 CR88 VSS cap_cmim w=8u l=8u
XCRR88 CR88 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR89 CR89 CR88 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR89 CR89 CR88 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR89 CR89 VSS cap_cmim w=8u l=8u
XPCR90 CR90 CR89 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR90 CR90 CR89 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR90 CR90 VSS cap_cmim w=8u l=8u
XCRR90 CR90 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR91 CR91 CR90 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR91 CR91 CR90 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR91 CR91 VSS cap_cmim w=8u l=8u
XPCR92 CR92 CR91 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR92 CR92 CR91 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR92 CR92 VSS cap_cmim w=8u l=8u
XCRR92 CR92 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR93 CR93 CR92 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR93 CR93 CR92 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR93 CR93 VSS cap_cmim w=8u l=8u
XPCR94 CR94 CR93 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR94 CR94 CR93 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR94 CR94 VSS cap_cmim w=8u l=8u
XCRR94 CR94 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCR95 CR95 CR94 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR95 CR95 CR94 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR95 CR95 VSS cap_cmim w=8u l=8u
XPCR96 CR96 CR95 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCR96 CR96 CR95 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCLR96 CR96 VSS cap_cmim w=8u l=8u
XCRR96 CR96 STARTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPCRX CRX CR96 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNCRX CRX CR96 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1

* level shifters
XLRR LR ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XLNRA LRB CR96 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XLNRB LR CRX VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XLPRA LRB LR VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XLPRB LR LRB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XPORB ORB LR VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNORB ORB LR VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPOR OR ORB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNOR OR ORB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* XOR
XXPA XP1 OSB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XXPB XOR OR XP1 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XXPC XP2 ORB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XXPD XOR OS XP2 VDD sg13_hv_pmos w=4u l=0.45u ng=1
XXNA XOR OS XN1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XXNB XN1 OR VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XXNC XOR ORB XN2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XXND XN2 OSB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* pulse shrinker
XPSH1 SH1 XOR CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNSH1 SH1 XOR VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCSH1 SH1 VSS cap_cmim w=6.32u l=6.32u
XPSH2 SH2 SH1 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNSH2 SH2 SH1 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XCSH2 SH2 VSS cap_cmim w=6.32u l=6.32u
XPSHX SHX SH2 CSR CSR sg13_hv_pmos w=6u l=1.5u ng=1
XNSHX SHX SH2 VSS VSS sg13_hv_nmos w=3u l=1.5u ng=1
XLRD LD ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XLNDA LDB SH2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XLNDB LD SHX VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XLPDA LDB LD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XLPDB LD LDB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XANPA PULSEB XOR VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XANPB PULSEB LD VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XANNA PULSEB XOR XAN1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XANNB XAN1 LD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPPUL PULSE PULSEB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XNPUL PULSE PULSEB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* the ring oscillator and counter (COUNT) are not built yet
.ends
