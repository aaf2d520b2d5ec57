* pass_pair with continued lines, multipliers and a finger written source first
.SUBCKT pass_pair VDD VDDS VSS VOUT GATE SGATE SDRAIN RGATE RDRAIN RSGATE RSDRAIN
XMS1 VOUT GATE VDD VDD sg13_hv_pmos
+ W=540u L=0.45u NG=108 $ two rows in one line
XMS2 VDD GATE VOUT VDD sg13_hv_pmos w=270u l=0.45u ng=54 m=2
XSS1 SDRAIN SGATE VDDS VDD sg13_hv_pmos w=40u l=0.45u ng=8 m=2
XRS1 RSDRAIN RSGATE VDDS VDD sg13_hv_pmos w=80u l=0.45u ng=16
XMR1 RDRAIN RGATE VDD VDD sg13_hv_pmos w=1080u l=0.45u ng=216
.ENDS
