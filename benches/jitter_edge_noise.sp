* Held noise of the detector's and the divider's timed stages, each at the crossing of its output

* The script sets every source of a cell to its node's voltage at one stage's crossing in the edge deck.
* A source then carries the short-circuit noise current into its node, which H copies out for .noise.
* Series nodes of the stacks are left free, so the noise of every device in the stack reaches the output.

Vdd vdd 0 {vdd} ac 1

* The input converter, with its squaring inverters, every node held
Vcv_in cv_in 0 0
Vcv_op cv_op 0 0
Vcv_on cv_on 0 0
Vcv_sq1 cv_sq1 0 0
Vcv_sq2 cv_sq2 0 0
Vcv_inb cv_inb 0 0
Xcv cv_in cv_op cv_on vdd 0 cv_sq1 cv_sq2 cv_inb cmos_to_cml_held
Hcv_in i_cv_in 0 Vcv_in 1
Hcv_op i_cv_op 0 Vcv_op 1
Hcv_on i_cv_on 0 Vcv_on 1
Hcv_sq1 i_cv_sq1 0 Vcv_sq1 1
Hcv_sq2 i_cv_sq2 0 Vcv_sq2 1
Hcv_inb i_cv_inb 0 Vcv_inb 1

* The latch, every node held
Vla_dp la_dp 0 0
Vla_dn la_dn 0 0
Vla_cp la_cp 0 0
Vla_cn la_cn 0 0
Vla_rp la_rp 0 0
Vla_rn la_rn 0 0
Vla_qp la_qp 0 0
Vla_qn la_qn 0 0
Xla la_dp la_dn la_cp la_cn la_rp la_rn la_qp la_qn vdd 0 cml_latch
Hla_dp i_la_dp 0 Vla_dp 1
Hla_dn i_la_dn 0 Vla_dn 1
Hla_cp i_la_cp 0 Vla_cp 1
Hla_cn i_la_cn 0 Vla_cn 1
Hla_rp i_la_rp 0 Vla_rp 1
Hla_rn i_la_rn 0 Vla_rn 1
Hla_qp i_la_qp 0 Vla_qp 1
Hla_qn i_la_qn 0 Vla_qn 1

* The pump driver, every node held
Vdr_ip dr_ip 0 0
Vdr_in dr_in 0 0
Vdr_op dr_op 0 0
Vdr_on dr_on 0 0
Vdr_a dr_a 0 0
Vdr_b dr_b 0 0
Vdr_ab dr_ab 0 0
Vdr_bb dr_bb 0 0
Xdr dr_ip dr_in dr_op dr_on vdd 0 dr_a dr_b dr_ab dr_bb cp_drive_held
Hdr_ip i_dr_ip 0 Vdr_ip 1
Hdr_in i_dr_in 0 Vdr_in 1
Hdr_op i_dr_op 0 Vdr_op 1
Hdr_on i_dr_on 0 Vdr_on 1
Hdr_a i_dr_a 0 Vdr_a 1
Hdr_b i_dr_b 0 Vdr_b 1
Hdr_ab i_dr_ab 0 Vdr_ab 1
Hdr_bb i_dr_bb 0 Vdr_bb 1

* The divider stage, every node held
Vdv_ck dv_ck 0 0
Vdv_q dv_q 0 0
Vdv_qb dv_qb 0 0
Vdv_a dv_a 0 0
Vdv_b dv_b 0 0
Xdv dv_ck dv_q dv_qb vdd 0 dv_a dv_b tspc_div2_held
Hdv_ck i_dv_ck 0 Vdv_ck 1
Hdv_q i_dv_q 0 Vdv_q 1
Hdv_qb i_dv_qb 0 Vdv_qb 1
Hdv_a i_dv_a 0 Vdv_a 1
Hdv_b i_dv_b 0 Vdv_b 1

* The DIV buffer, every node held
Vbf_in bf_in 0 0
Vbf_out bf_out 0 0
Vbf_x1 bf_x1 0 0
Vbf_x2 bf_x2 0 0
Vbf_x3 bf_x3 0 0
Xbf bf_in bf_out vdd 0 bf_x1 bf_x2 bf_x3 clkbuf_held
Hbf_in i_bf_in 0 Vbf_in 1
Hbf_out i_bf_out 0 Vbf_out 1
Hbf_x1 i_bf_x1 0 Vbf_x1 1
Hbf_x2 i_bf_x2 0 Vbf_x2 1
Hbf_x3 i_bf_x3 0 Vbf_x3 1
