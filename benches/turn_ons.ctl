.control
* needs gate_a, gate_b and rail, and first_window and windows as vectors
let n = length(time)
let on_a = gate_a lt 0.5*rail
let on_b = gate_b lt 0.5*rail
let edge_time = time[1,n-1]
let rises = (on_a[1,n-1] gt on_a[0,n-2]) + (on_b[1,n-1] gt on_b[0,n-2])
let falls = (on_a[1,n-1] lt on_a[0,n-2]) + (on_b[1,n-1] lt on_b[0,n-2])

* Half-cycles start 2.6 ms after a zero crossing of the generator current, where the
* generator swings between the two diodes and neither conducts for any rect from VOC/2 to VOC.
let turn_ons_max = 0
let turn_ons_min = 1e9
let turn_offs_max = 0
let turn_offs_min = 1e9
let start = first_window
let left = windows
while left > 0
  let inside = (edge_time ge start) & (edge_time lt start + 6.25m)
  let ons = mean(rises*inside)*length(inside)
  let offs = mean(falls*inside)*length(inside)
  let turn_ons_max = max(turn_ons_max, ons)
  let turn_ons_min = min(turn_ons_min, ons)
  let turn_offs_max = max(turn_offs_max, offs)
  let turn_offs_min = min(turn_offs_min, offs)
  let start = start + 6.25m
  let left = left - 1
end
.endc
