* stand-in for resistor_ratio: string A 0.5% below four times string B
.subckt resistor_ratio plusa minusa plusb minusb vss
ra plusa minusa 79.6k
rb plusb minusb 20k
.ends resistor_ratio
