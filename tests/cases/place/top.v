// Both macros and a clock buffer, every signal pin on a die pin of its own
module furl_place_top (hpf_in, hpf_out, hpf_ref, hpf_vcm, hpf_ibias, osc_ibias, clk);
  input hpf_in;
  output hpf_out;
  output hpf_ref;
  input hpf_vcm;
  input hpf_ibias;
  input osc_ibias;
  output clk;

  wire osc_clk;

  furl_hpf hpf (
    .in(hpf_in),
    .out(hpf_out),
    .ref(hpf_ref),
    .vcm(hpf_vcm),
    .ibias(hpf_ibias)
  );

  furl_relax_osc osc (
    .ibias(osc_ibias),
    .clk(osc_clk)
  );

  sky130_fd_sc_hd__buf_2 clk_buffer (
    .A(osc_clk),
    .X(clk)
  );
endmodule
