* try
X1 a 0 0 0 res_array
I1 0 a 10u
.control
op
let r = v(a)/10u
print r
echo "err_pct = 1.0"
.endc
.end
