* bank code from the parameter code, calibration path off
.func bit(value, index) {floor(value / 2**index) - 2 * floor(value / 2**(index + 1))}
.param code=0
vc0 c0 0 {vdd*bit(code, 0)}
vc1 c1 0 {vdd*bit(code, 1)}
vc2 c2 0 {vdd*bit(code, 2)}
vc3 c3 0 {vdd*bit(code, 3)}
ven en 0 0
vta ta 0 0
vtb tb 0 0
vstb stb 0 0
