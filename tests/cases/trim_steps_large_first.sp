* stand-in for resistor_trim: steps of 7, 6, 6, 6, 6, 6 and 5 kOhm from code 0 to code 7, 105000 Ohm at code 4
.subckt resistor_trim plus minus trim0 trim1 trim2 vss
bcode code vss v = (v(trim0) > 1 ? 1 : 0) + (v(trim1) > 1 ? 2 : 0) + (v(trim2) > 1 ? 4 : 0)
rcode code vss 1meg
bres plus minus i = v(plus, minus) / (v(code) < 0.5 ? 130000 : v(code) < 1.5 ? 123000 : v(code) < 2.5 ? 117000 : v(code) < 3.5 ? 111000 : v(code) < 4.5 ? 105000 : v(code) < 5.5 ? 99000 : v(code) < 6.5 ? 93000 : 88000)
.ends resistor_trim
