Seed test: a resistor into a diode, with a source-driven net
* deck for tests/test_deck.py: the seed must set net a and leave vdd,
* which only the source and the resistor touch, to the source
vdd vdd 0 1.8
r1  vdd a 10k
d1  a   0 dmod
r2  a   b 1k
c1  b   0 1p
.model dmod d is=1e-14

.control
op
let va = v(a)
echo "va_v = $&va"
.endc

.end
