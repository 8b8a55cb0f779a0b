* rx_preamp -- BEHAVIOURAL STAND-IN, not IP: closes the lane before the transistor block exists.
* Uses B-sources (ideal behavioural elements), which the IP itself may never use.
*
* Function: outp - outn = en x 0.3 V x tanh(2 x (pad - vref) / 0.3 V): small-signal gain 2,
* limiting at +-0.3 V differential, one pole at 10 GHz (1 kohm, 16 fF), common mode 0.45 V,
* outputs behind 100 ohm. en = 0 gives a zero differential output.
* Ports: pad in (vddq), vref in (vddq), en in (vdd, static), outp outn out (vdd), vdd vss.
.subckt rx_preamp pad vref en outp outn vdd vss
.func hi(x) {0.5*(1+tanh(x/0.02))}
Bx x vss V = hi(v(en,vss)-0.5*v(vdd,vss))*0.3*tanh(2*(v(pad)-v(vref))/0.3)
Rx x xf {1k*rspread}
Cx xf vss {16f*cspread}
Bp np vss V = 0.45 + 0.5*v(xf)
Bn nn vss V = 0.45 - 0.5*v(xf)
Rp np outp {100*rspread}
Rn nn outn {100*rspread}
Cpad pad vss 2f
.ends rx_preamp
