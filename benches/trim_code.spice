* Static trim code for the Gamil benches

.param code=32
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

vtrim0 trim0_src 0 {b0*vdd}
vtrim1 trim1_src 0 {b1*vdd}
vtrim2 trim2_src 0 {b2*vdd}
vtrim3 trim3_src 0 {b3*vdd}
vtrim4 trim4_src 0 {b4*vdd}
vtrim5 trim5_src 0 {b5*vdd}
