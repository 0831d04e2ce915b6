# Second caparray size for the generator tests and a signoff try: 4 um units, four per capacitor.
kit = "sky130"

[caparray]
unit_w = 4.0
unit_l = 4.0
units = 4
