* BUDGET VALUES, FF 1.89 V -40 C
* These stay budget numbers until they are fitted to the block benches.
.param t_rx      = 100p
.param t_buf     = 35p
.param t_fwd     = 45p  $ divider clock to FWD, estimated, no budget row yet
.param t_entry   = 28p
.param t_u       = 52p
.param t_sum     = 0     $ SUM is lumped into t_mux
.param t_mux     = 45p
.param t_f0      = 70p
.param t_lsb     = 5.2p
.param t_fb      = 300p  $ split, replica and RX_R after FINE
.param t_out     = 250p  $ split, outbuf and tree to DLLCLKT
.param t_ap      = 0     $ detector aperture offset, positive needs FB earlier
.param t_launch  = {t_fwd + t_entry + t_sum - t_u/2}
