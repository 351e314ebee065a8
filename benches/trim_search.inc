* AC trim search, shared by the ac, noise and recovery benches
* Jobs 0 to 5 are SAR trials from the MSB, and f0 falls as the code rises.
* Jobs 6 and 7 take the nearer of code and code + 1, and job 8 leaves the
* found code on the sources with its sweep as the current plot. Vectors
* carried from job to job are made before the first analysis, in the const
* plot.
let target = 10e3
let code = 0
let bit = 32
let job = 0
let errlow = 0
let errhigh = 0
let trial = 0
let fx = -1
repeat 9
  if job < 6
    let trial = code + bit
  end
  if job = 6
    let trial = code
  end
  if job = 7
    let trial = code + 1
  end
  if job = 8
    let trial = code
  end
  if trial > 63
    let trial = 63
  end
  .include trim_code.inc

  ac dec 400 3k 30k
  let vi = imag(v(vout))
  let fx = -1
  meas ac fx when vi=0
  if fx < 0
    echo "error: no f0 crossing at code $&trial"
    quit 1
  end

  if job < 6
    if fx > target
      let code = trial
    end
    let bit = bit/2
  end
  if job = 6
    let errlow = abs(fx - target)
  end
  if job = 7
    let errhigh = abs(fx - target)
    if errhigh < errlow
      let code = trial
    end
  end
  let job = job + 1
end
echo "trim_code = $&code"
let f0k = fx/1000
echo "f0_khz = $&f0k"
