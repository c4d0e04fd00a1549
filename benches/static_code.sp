* bank code from the parameter code, calibration path off
.param code=0
vc0 c0 0 {vdd*(code-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*floor(code/8)}
ven en 0 0
vsmp smp 0 0
vstb stb 0 0
