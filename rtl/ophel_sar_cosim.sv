// d_cosim wrapper of the SAR control

module ophel_sar_cosim (
  input  logic [2:0]  in_vec,
  output logic [22:0] out_hi,
  output logic [21:0] out_lo
);

  // Ports of one width class reach the shim in declaration order, and the
  // d_cosim shim sends each vector MSB first, so the deck sees the
  // concatenation {out_hi, out_lo} from bit 44 down to bit 0.
  logic       smp, link, ref_on, snd, lcen, drdy;
  logic [9:1] sp;
  logic [9:0] up, dn, dout;

  ophel_sar sar (
    .clk   (in_vec[2]),
    .rst_n (in_vec[1]),
    .cmp   (in_vec[0]),
    .smp   (smp),
    .link  (link),
    .ref_on(ref_on),
    .snd   (snd),
    .lcen  (lcen),
    .sp    (sp),
    .up    (up),
    .dn    (dn),
    .dout  (dout),
    .drdy  (drdy)
  );

  assign {out_hi, out_lo} = {smp, link, ref_on, snd, lcen, sp, up, dn, drdy, dout};

endmodule
