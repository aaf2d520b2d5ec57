* pass_pair, written by 'hatchmeter emit' from design.json; edit the spec, not this file
.subckt pass_pair VDD VDDS VSS VOUT GATE SGATE SDRAIN RGATE RDRAIN RSGATE RSDRAIN

* stressed main part, one device a row
XMS1 VOUT GATE VDD VDD sg13_hv_pmos w=280u l=0.45u ng=56
XMS2 VOUT GATE VDD VDD sg13_hv_pmos w=280u l=0.45u ng=56
XMS3 VOUT GATE VDD VDD sg13_hv_pmos w=280u l=0.45u ng=56
XMS4 VOUT GATE VDD VDD sg13_hv_pmos w=280u l=0.45u ng=56

* stressed sense segment
XSS1 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=10u l=0.45u ng=2
XSS2 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=10u l=0.45u ng=2
XSS3 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=10u l=0.45u ng=2
XSS4 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=10u l=0.45u ng=2

* reference sense segment
XRS1 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=10u l=0.45u ng=2
XRS2 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=10u l=0.45u ng=2
XRS3 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=10u l=0.45u ng=2
XRS4 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=10u l=0.45u ng=2

* reference main part
XMR1 RDRAIN RGATE VDD VDD sg13_hv_pmos w=280u l=0.45u ng=56
XMR2 RDRAIN RGATE VDD VDD sg13_hv_pmos w=280u l=0.45u ng=56
XMR3 RDRAIN RGATE VDD VDD sg13_hv_pmos w=280u l=0.45u ng=56
XMR4 RDRAIN RGATE VDD VDD sg13_hv_pmos w=280u l=0.45u ng=56
.ends
