* stand-in header: no models, a corner supply the procedure must override
.option seed=1
.temp -20
.param vdd=1.62
