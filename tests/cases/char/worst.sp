* keep_worst in ngspice with the same values in both orders
.control
let m = 0
let a = 3
let b = 7
KEEP m a
KEEP m b
echo "forward = $&m"
let m = 0
KEEP m b
KEEP m a
echo "backward = $&m"
quit
.endc
.end
