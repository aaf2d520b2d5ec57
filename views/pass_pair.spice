* pass_pair, written by 'hatchmeter emit' from design.json; edit the spec, not this file
.subckt pass_pair VDD VDDS VSS VOUT GATE SGATE SDRAIN RGATE RDRAIN RSGATE RSDRAIN

* stressed main part, one device a row
XMS1 VOUT GATE VDD VDD sg13_hv_pmos w=270u l=0.45u ng=54
XMS2 VOUT GATE VDD VDD sg13_hv_pmos w=270u l=0.45u ng=54
XMS3 VOUT GATE VDD VDD sg13_hv_pmos w=270u l=0.45u ng=54
XMS4 VOUT GATE VDD VDD sg13_hv_pmos w=270u l=0.45u ng=54

* stressed sense segment
XSS1 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS2 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS3 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS4 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS5 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS6 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS7 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS8 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS9 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS10 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS11 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS12 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS13 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS14 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS15 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XSS16 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1

* reference sense segment
XRS1 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS2 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS3 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS4 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS5 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS6 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS7 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS8 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS9 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS10 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS11 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS12 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS13 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS14 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS15 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1
XRS16 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=5u l=0.45u ng=1

* reference main part
XMR1 RDRAIN RGATE VDD VDD sg13_hv_pmos w=270u l=0.45u ng=54
XMR2 RDRAIN RGATE VDD VDD sg13_hv_pmos w=270u l=0.45u ng=54
XMR3 RDRAIN RGATE VDD VDD sg13_hv_pmos w=270u l=0.45u ng=54
XMR4 RDRAIN RGATE VDD VDD sg13_hv_pmos w=270u l=0.45u ng=54
.ends
