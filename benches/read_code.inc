* =============================================================================
* read_code.inc  Signed trim code on the pins at the last time point
* =============================================================================
* Control lines. Needs the vector half (VDD/2); leaves the code in code.

let last = length(v(trim_s)) - 1
let code = 0
let weight = 8
foreach pin trim_m3 trim_m2 trim_m1 trim_m0
  if v($pin)[last] > half
    let code = code + weight
  end
  let weight = weight / 2
end
if v(trim_s)[last] < half
  let code = -code
end
