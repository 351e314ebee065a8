* Trim code onto the logic sources
* Sets vt5 to vt0 from the vector trial, MSB first.
let rest_code = trial
let k = 5
let weight = 32
repeat 6
  let level = floor(rest_code/weight)
  let rest_code = rest_code - weight*level
  let level = level*vsup
  alter vt$&k dc = $&level
  let k = k - 1
  let weight = weight/2
end
