// the ivlng shim advances Icarus in steps of the simulation's time precision and reports a time reversal
// when ngspice retreats after a rejected step by more than one such step; a retreat is at most one analog
// step, which the deck caps at 50 ns, so a precision of 100 ns always holds it, and the 1 MHz clock's
// edges fall on that grid
`timescale 100ns / 100ns

// port order is the bit order of the d_cosim vectors, code[6] first
module selftest_cosim (
    input  logic       clk,
    input  logic       test,
    input  logic       en_lv,
    input  logic       ok_lo,
    input  logic       ok_hi,
    input  logic       load_flag,
    output logic       arm,
    output logic       sink_en,
    output logic [6:0] code,
    output logic       pass,
    output logic       done
);

  selftest_seq sequencer (
      .clk(clk),
      .test(test),
      .en_lv(en_lv),
      .ok_lo(ok_lo),
      .ok_hi(ok_hi),
      .load_flag(load_flag),
      .arm(arm),
      .sink_en(sink_en),
      .code(code),
      .pass(pass),
      .done(done)
  );

endmodule
