* speed: the dc deck's circuit, solver settings and time step for 30 cycles; ngspice's own counts
.include ../cells/integ1.sp
.include ../cells/integ2.sp
.include ../cells/filterforward.sp
.include supplies.sp
.include modulator.sp
.save v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.yp) v(xdut.yn)
.tran {1/fclk} {30.5/fclk} 0 10n
.options reltol=1e-4
.control
set num_threads=1
run
rusage all
.endc
.end
