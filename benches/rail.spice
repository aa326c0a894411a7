* keep-alive rail through 1 ohm, ramped from 0 V
vrail rail 0 pwl(0 0 10u {vdd})
rrail rail vdd 1
crail vdd 0 100n
