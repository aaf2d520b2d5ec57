kit = "ihp-sg13g2"
[supply
vdd_min = 3.0
