* solver settings of every timing bench
.option bypass=1
