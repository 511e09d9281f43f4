* BUDGET VALUES, SS 1.71 V 110 C
* These stay budget numbers until they are fitted to the block benches.
.param t_rx      = 180p
.param t_buf     = 70p
.param t_fwd     = 85p  $ divider clock to FWD, estimated, no budget row yet
.param t_entry   = 60p
.param t_u       = 118p
.param t_sum     = 0     $ SUM is lumped into t_mux
.param t_mux     = 85p
.param t_f0      = 150p
.param t_lsb     = 14.5p
.param t_fb      = 580p  $ split, replica and RX_R after FINE
.param t_out     = 480p  $ split, outbuf and tree to DLLCLKT
.param t_ap      = 0     $ detector aperture offset, positive needs FB earlier
.param t_launch  = {t_fwd + t_entry + t_sum - t_u/2}
