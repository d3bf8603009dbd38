* Supply-rejection points of the last AC run, included inside .control by psrr.sp after it sets
* $supply and $iout (the output current at the op)
let cell = abs(v(re) - v(we)) * 1e3
let output = abs(i(vout)) / abs($iout) * 100
foreach point 0 6 8
  let value = cell[$point]
  let hertz = real(frequency[$point])
  echo "psrr $supply $&hertz vcell $&value"
  let value = output[$point]
  echo "psrr $supply $&hertz iout $&value"
end
