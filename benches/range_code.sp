* Range bits for $ratio, included inside .control before a reset
* Gray code, RNG1 RNG0: x1 00, x10 01, x100 11, x1000 10
alterparam bit0 = 0
alterparam bit1 = 0
if $ratio = 10
  alterparam bit0 = 1
end
if $ratio = 100
  alterparam bit0 = 1
  alterparam bit1 = 1
end
if $ratio = 1000
  alterparam bit1 = 1
end
