divider operating point
vout vout 0 1.2
x1 vout fb 0 calb_divider
.control
op
let ratio = v(fb)/v(vout)
echo "ratio = $&ratio"
print v(fb)
.endc
.end
