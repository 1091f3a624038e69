.control
* needs term_a, term_b, gate_a, gate_b and rail, and fwd_from and fwd_to as vectors
* A gate less than 0.5 V below rail (about the hv PMOS threshold) counts as off, so a diode
* that has begun to turn on through its channel is not counted.
unlet fwd_off_max_v
let inside = (time ge fwd_from) & (time le fwd_to)
let off_a = (gate_a gt rail - 0.5)*inside
let off_b = (gate_b gt rail - 0.5)*inside
let fwd_a = (term_a - rail)*off_a - 10*(1 - off_a)
let fwd_b = (term_b - rail)*off_b - 10*(1 - off_b)
let fwd_off_max_v = max(vecmax(fwd_a), vecmax(fwd_b))

* An empty window leaves the figure undefined, so that the deck's echo fails.
if mean(inside) = 0
  unlet fwd_off_max_v
end
.endc
