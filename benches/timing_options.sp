* solver settings of every timing bench, from the convergence run (make convergence)
.option trtol=1 reltol=1e-5 bypass=0
