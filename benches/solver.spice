* solver settings of every converter bench, chosen by the convergence run in the README
* gear comes from the sign-off configuration, and the tight truncation-error control catches the switching edges
.param reltol=1e-4 maxstep=1u
.option reltol={reltol} bypass=1
