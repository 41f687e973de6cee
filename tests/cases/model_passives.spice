* passive models for the model tests
.subckt ind_q a b l=100p
l1 a m {l}
r1 m b {2*3.14159265*140e9*l/15}
.ends ind_q

.subckt line a b gnd l=50p z0=60
c1 a gnd {l/(z0*z0)/2}
l1 a m {l}
r1 m b {2*3.14159265*140e9*l/15}
c2 b gnd {l/(z0*z0)/2}
.ends line

.subckt mim_q a b w=10u l=10u
xc a m cap_cmim w={w} l={l}
r1 m b {1/(2*3.14159265*140e9*(1.5e-15*w*l*1e12 + 80e-18*(w+l)*1e6)*30) - 0.055}
.ends mim_q
