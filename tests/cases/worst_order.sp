worst script case: unequal values in both orders, largest and smallest
vdummy a 0 0
ra a 0 1k

.control
op
let p = 0.2
let q = 0.7
let r = -0.4

set larger = 1
set candidates = ( p q r )
source ../../benches/worst.ngs
echo "max_pqr = $&worst_value"
set candidates = ( r q p )
source ../../benches/worst.ngs
echo "max_rqp = $&worst_value"

set larger = 0
set candidates = ( p q r )
source ../../benches/worst.ngs
echo "min_pqr = $&worst_value"
set candidates = ( q p r )
source ../../benches/worst.ngs
echo "min_qpr = $&worst_value"
set candidates = ( r p q )
source ../../benches/worst.ngs
echo "min_rpq = $&worst_value"

set candidates = ( p missing )
source ../../benches/worst.ngs
echo "missing = $&worst_value"
.endc
.end
