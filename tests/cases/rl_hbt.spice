* stand-in for npn13G2 in the self-heating bench: its base-emitter voltage falls with a
* single pole of nx ns after a current step, from 120 ohm to 100 ohm times the current
.subckt npn13G2 c b e bn nx=1
rfast b m 100
rslow m e 20
lslow m e {nx*20n}
rleak c e 1g
rbulk bn e 1g
.ends
