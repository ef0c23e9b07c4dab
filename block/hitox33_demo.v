// slow-control enable and select decoding from the central cells
module hitox33_demo (
  input  enable_n,
  input  [3:0] select,
  output enable,
  output enable_buffered,
  output [3:0] select_n,
  output spare_low,
  output spare_high,
  output vote_n,
  output vote_cross_n,
  output vote_staged_n,
  output vote_hard_n
);
  wire enable_copy_n;
  wire tie_low;

  // enable, and a copy through two more stages
  INV_X1 u_enable (.A(enable_n), .Y(enable));
  INV_X1 u_enable_copy (.A(enable), .Y(enable_copy_n));
  INV_X1 u_enable_buffer (.A(enable_copy_n), .Y(enable_buffered));

  // select lines, active low
  INV_X1 u_select0 (.A(select[0]), .Y(select_n[0]));
  INV_X1 u_select1 (.A(select[1]), .Y(select_n[1]));
  INV_X1 u_select2 (.A(select[2]), .Y(select_n[2]));
  INV_X1 u_select3 (.A(select[3]), .Y(select_n[3]));

  // vote: low when both halves of either select pair or the enable agree
  AOI221_X1 u_vote (.A(select[0]), .B(select[1]), .C(select[2]), .D(select[3]), .E(enable), .Y(vote_n));

  // vote across the pairs, from the cell with E split
  AOI221_SPLIT_X1 u_vote_cross (.A(select[0]), .B(select[2]), .C(select[1]), .D(select[3]), .E(enable),
                                .Y(vote_cross_n));

  // vote of a third pairing, from the cell built in stages
  AOI221_NAND_X1 u_vote_staged (.A(select[0]), .B(select[3]), .C(select[1]), .D(select[2]), .E(enable),
                                .Y(vote_staged_n));

  // vote of a fourth pairing, from the guarded cell
  AOI221_HARD_X1 u_vote_hard (.A(select[1]), .B(select[2]), .C(select[0]), .D(select[3]), .E(enable),
                              .Y(vote_hard_n));

  // spare levels from tie cells
  TIEL u_tie (.Y(tie_low));
  INV_X1 u_spare (.A(tie_low), .Y(spare_high));
  TIEL u_tie_spare (.Y(spare_low));
endmodule
