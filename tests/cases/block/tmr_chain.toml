design = "tmr_chain"
supplies = ["VDD", "VSS"]
physical = ["TAP", "FILL"]

[ports]
din = "input"
dout = "output"

[instances]
u_1_inv_a = "HINV_X1"
u_1_inv_b = "HINV_X1"
u_1_inv_c = "HINV_X1"
u_1_buf_a = "HBUF_X2"
u_1_buf_b = "HBUF_X2"
u_1_buf_c = "HBUF_X2"
u_1_vote_a = "HMAJ3_X1"
u_1_vote_b = "HMAJ3_X1"
u_1_vote_c = "HMAJ3_X1"
u_out_vote = "HMAJ3_X1"

[nets]
din = ["PIN din", "u_1_inv_a A", "u_1_inv_b A", "u_1_inv_c A"]
n_1_a = ["u_1_inv_a Y", "u_1_buf_a A"]
n_1_b = ["u_1_inv_b Y", "u_1_buf_b A"]
n_1_c = ["u_1_inv_c Y", "u_1_buf_c A"]
x_1_a = ["u_1_buf_a X", "u_1_vote_a A", "u_1_vote_b A", "u_1_vote_c A"]
x_1_b = ["u_1_buf_b X", "u_1_vote_a B", "u_1_vote_b B", "u_1_vote_c B"]
x_1_c = ["u_1_buf_c X", "u_1_vote_a C", "u_1_vote_b C", "u_1_vote_c C"]
"v_1[0]" = ["u_1_vote_a X", "u_out_vote A"]
"v_1[1]" = ["u_1_vote_b X", "u_out_vote B"]
"v_1[2]" = ["u_1_vote_c X", "u_out_vote C"]
dout = ["u_out_vote X", "PIN dout"]

[rules]
sep = ["x_1_a"]
