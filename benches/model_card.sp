* the fitted model; its parameters come from the model bench as .param lines
.param r_in0=46 r_in_re=0 r_in_im=0 l_in0=22.7n l_in_re=0 l_in_im=0 c_in0=1.7p c_in_re=0 c_in_im=0
.param r_loss=16 r_bias=20k gm0=10m gm_re=0 gm_im=0 gamma=1 l_tank=15n r_coil=10.6 r_tank=2k c_zero=1.7p c_unit=50f
.param f_tone=900meg v_tone=35.566m r_source=50 c_dc=15p c_det=0 d_idle=0.05 k_det=1 p_det=1.3 tau_det=20n
.param r_switch=3k c_hold=1p g_leak=1p v_resolve=0.1m vos_mv=0 position=0
.model halow_lna_model halow_lna vdd={vdd}
+ r_in0={r_in0} r_in_re={r_in_re} r_in_im={r_in_im} l_in0={l_in0} l_in_re={l_in_re} l_in_im={l_in_im}
+ c_in0={c_in0} c_in_re={c_in_re} c_in_im={c_in_im} r_loss={r_loss} r_bias={r_bias}
+ gm0={gm0} gm_re={gm_re} gm_im={gm_im} gamma={gamma}
+ l_tank={l_tank} r_coil={r_coil} r_tank={r_tank} c_zero={c_zero + position*c_unit} c_unit={c_unit}
+ f_tone={f_tone} v_tone={v_tone} r_source={r_source} c_dc={c_dc} c_det={c_det}
+ d_idle={d_idle} k_det={k_det} p_det={p_det} tau_det={tau_det}
+ r_switch={r_switch} c_hold={c_hold} g_leak={g_leak} v_resolve={v_resolve} vos_mv={vos_mv}
