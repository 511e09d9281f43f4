.param t_rx     = 150p
.param t_rx_r   = 160p
.param t_buf    = 50p
.param t_entry  = 80p
.param t_u      = 100p
.param t_u_fwd  = 96p
.param t_u_bwd  = 104p
.param t_sum    = 60p
.param t_mux    = 50p
.param t_f0     = 90p
.param t_lsb    = 10p
.param t_fb     = 650p
.param t_out    = 330p
.param t_ap     = -2p
.param t_launch = {t_entry + t_sum - t_mux}
