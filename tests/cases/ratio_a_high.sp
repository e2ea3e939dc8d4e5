* stand-in for resistor_ratio: string A 0.5% above four times string B
.subckt resistor_ratio plusa minusa plusb minusb vss
ra plusa minusa 80.4k
rb plusb minusb 20k
.ends resistor_ratio
