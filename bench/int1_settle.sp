include test
.include ../spice/satdsm_tgate_wrap.spice
v1 a 0 0.5
x1 a b en enb vdd 0 wrap
ven en 0 1.2
venb enb 0 0
vdd vdd 0 1.2
r1 b 0 1k
.control
op
print v(b)
.endc
.end
