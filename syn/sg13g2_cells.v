module sg13g2_a21o_1 (output X, input A1, input A2, input B1, input VDD, input VSS); endmodule
module sg13g2_a21o_2 (output X, input A1, input A2, input B1, input VDD, input VSS); endmodule
module sg13g2_a21oi_1 (output Y, input A1, input A2, input B1, input VDD, input VSS); endmodule
module sg13g2_a21oi_2 (output Y, input A1, input A2, input B1, input VDD, input VSS); endmodule
module sg13g2_a221oi_1 (output Y, input A1, input A2, input B1, input B2, input C1, input VDD, input VSS); endmodule
module sg13g2_a22oi_1 (output Y, input A1, input A2, input B1, input B2, input VDD, input VSS); endmodule
module sg13g2_and2_1 (output X, input A, input B, input VDD, input VSS); endmodule
module sg13g2_and2_2 (output X, input A, input B, input VDD, input VSS); endmodule
module sg13g2_and3_1 (output X, input A, input B, input C, input VDD, input VSS); endmodule
module sg13g2_and3_2 (output X, input A, input B, input C, input VDD, input VSS); endmodule
module sg13g2_and4_1 (output X, input A, input B, input C, input D, input VDD, input VSS); endmodule
module sg13g2_and4_2 (output X, input A, input B, input C, input D, input VDD, input VSS); endmodule
module sg13g2_buf_1 (output X, input A, input VDD, input VSS); endmodule
module sg13g2_buf_16 (output X, input A, input VDD, input VSS); endmodule
module sg13g2_buf_2 (output X, input A, input VDD, input VSS); endmodule
module sg13g2_buf_4 (output X, input A, input VDD, input VSS); endmodule
module sg13g2_buf_8 (output X, input A, input VDD, input VSS); endmodule
module sg13g2_dfrbp_1 (output Q, output Q_N, input CLK, input D, input RESET_B, input VDD, input VSS); endmodule
module sg13g2_dfrbpq_1 (output Q, input CLK, input D, input RESET_B, input VDD, input VSS); endmodule
module sg13g2_dfrbpq_2 (output Q, input CLK, input D, input RESET_B, input VDD, input VSS); endmodule
module sg13g2_dlhq_1 (output Q, input D, input GATE, input VDD, input VSS); endmodule
module sg13g2_dlhr_1 (output Q, output Q_N, input D, input GATE, input RESET_B, input VDD, input VSS); endmodule
module sg13g2_dlhrq_1 (output Q, input D, input GATE, input RESET_B, input VDD, input VSS); endmodule
module sg13g2_dllr_1 (output Q, output Q_N, input D, input GATE_N, input RESET_B, input VDD, input VSS); endmodule
module sg13g2_dllrq_1 (output Q, input D, input GATE_N, input RESET_B, input VDD, input VSS); endmodule
module sg13g2_dlygate4sd1_1 (output X, input A, input VDD, input VSS); endmodule
module sg13g2_dlygate4sd2_1 (output X, input A, input VDD, input VSS); endmodule
module sg13g2_dlygate4sd3_1 (output X, input A, input VDD, input VSS); endmodule
module sg13g2_ebufn_2 (output Z, input A, input TE_B, input VDD, input VSS); endmodule
module sg13g2_ebufn_4 (output Z, input A, input TE_B, input VDD, input VSS); endmodule
module sg13g2_ebufn_8 (output Z, input A, input TE_B, input VDD, input VSS); endmodule
module sg13g2_einvn_2 (output Z, input A, input TE_B, input VDD, input VSS); endmodule
module sg13g2_einvn_4 (output Z, input A, input TE_B, input VDD, input VSS); endmodule
module sg13g2_einvn_8 (output Z, input A, input TE_B, input VDD, input VSS); endmodule
module sg13g2_inv_1 (output Y, input A, input VDD, input VSS); endmodule
module sg13g2_inv_16 (output Y, input A, input VDD, input VSS); endmodule
module sg13g2_inv_2 (output Y, input A, input VDD, input VSS); endmodule
module sg13g2_inv_4 (output Y, input A, input VDD, input VSS); endmodule
module sg13g2_inv_8 (output Y, input A, input VDD, input VSS); endmodule
module sg13g2_mux2_1 (output X, input A0, input A1, input S, input VDD, input VSS); endmodule
module sg13g2_mux2_2 (output X, input A0, input A1, input S, input VDD, input VSS); endmodule
module sg13g2_mux4_1 (output X, input A0, input A1, input A2, input A3, input S0, input S1, input VDD, input VSS); endmodule
module sg13g2_nand2_1 (output Y, input A, input B, input VDD, input VSS); endmodule
module sg13g2_nand2_2 (output Y, input A, input B, input VDD, input VSS); endmodule
module sg13g2_nand2b_1 (output Y, input A_N, input B, input VDD, input VSS); endmodule
module sg13g2_nand2b_2 (output Y, input A_N, input B, input VDD, input VSS); endmodule
module sg13g2_nand3_1 (output Y, input A, input B, input C, input VDD, input VSS); endmodule
module sg13g2_nand3b_1 (output Y, input A_N, input B, input C, input VDD, input VSS); endmodule
module sg13g2_nand4_1 (output Y, input A, input B, input C, input D, input VDD, input VSS); endmodule
module sg13g2_nor2_1 (output Y, input A, input B, input VDD, input VSS); endmodule
module sg13g2_nor2_2 (output Y, input A, input B, input VDD, input VSS); endmodule
module sg13g2_nor2b_1 (output Y, input A, input B_N, input VDD, input VSS); endmodule
module sg13g2_nor2b_2 (output Y, input A, input B_N, input VDD, input VSS); endmodule
module sg13g2_nor3_1 (output Y, input A, input B, input C, input VDD, input VSS); endmodule
module sg13g2_nor3_2 (output Y, input A, input B, input C, input VDD, input VSS); endmodule
module sg13g2_nor4_1 (output Y, input A, input B, input C, input D, input VDD, input VSS); endmodule
module sg13g2_nor4_2 (output Y, input A, input B, input C, input D, input VDD, input VSS); endmodule
module sg13g2_o21ai_1 (output Y, input A1, input A2, input B1, input VDD, input VSS); endmodule
module sg13g2_or2_1 (output X, input A, input B, input VDD, input VSS); endmodule
module sg13g2_or2_2 (output X, input A, input B, input VDD, input VSS); endmodule
module sg13g2_or3_1 (output X, input A, input B, input C, input VDD, input VSS); endmodule
module sg13g2_or3_2 (output X, input A, input B, input C, input VDD, input VSS); endmodule
module sg13g2_or4_1 (output X, input A, input B, input C, input D, input VDD, input VSS); endmodule
module sg13g2_or4_2 (output X, input A, input B, input C, input D, input VDD, input VSS); endmodule
module sg13g2_sdfbbp_1 (output Q, output Q_N, input CLK, input D, input RESET_B, input SCD, input SCE, input SET_B, input VDD, input VSS); endmodule
module sg13g2_sdfrbp_1 (output Q, output Q_N, input CLK, input D, input RESET_B, input SCD, input SCE, input VDD, input VSS); endmodule
module sg13g2_sdfrbp_2 (output Q, output Q_N, input CLK, input D, input RESET_B, input SCD, input SCE, input VDD, input VSS); endmodule
module sg13g2_sdfrbpq_1 (output Q, input CLK, input D, input RESET_B, input SCD, input SCE, input VDD, input VSS); endmodule
module sg13g2_sdfrbpq_2 (output Q, input CLK, input D, input RESET_B, input SCD, input SCE, input VDD, input VSS); endmodule
module sg13g2_tiehi (output L_HI, input VDD, input VSS); endmodule
module sg13g2_tielo (output L_LO, input VDD, input VSS); endmodule
module sg13g2_xnor2_1 (output Y, input A, input B, input VDD, input VSS); endmodule
module sg13g2_xor2_1 (output X, input A, input B, input VDD, input VSS); endmodule
