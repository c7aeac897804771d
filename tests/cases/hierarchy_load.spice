* load on a node inside two levels of subcircuit
.param inner=0 outer=0
.subckt stage in out
r1 in mid 1k
r2 mid out 1k
c1 mid 0 1p
cextra mid 0 {inner}
.ends
.subckt top in out
xs in out stage
.ends
vin in 0 dc 0 ac 1
xdut in out top
cl out 0 1p
cest xdut.xs.mid 0 {outer}
.control
set num_threads=1
ac dec 200 1e6 1e11
meas ac f3db when vdb(out)=-3
print f3db
.endc
.end
