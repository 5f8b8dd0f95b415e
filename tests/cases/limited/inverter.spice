Kit inverter for tests/test_limited.py: a transient well inside the supply, and one node
.param vdd=1.2
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn out in 0 0 sg13_lv_nmos w=0.5u l=0.13u
cl out 0 5f
* a node forced beyond the wrapper's limit when the deck's hi parameter is raised
.param hi=1.2
vhi hi 0 {hi}
xh hi in 0 0 sg13_lv_nmos w=0.5u l=0.13u
.control
tran 10p 8n
wrdata out.txt v(out)
.endc
.end
