module selftest_seq #(
    parameter int WINDOW_CYCLES = 40,
    parameter int SAMPLE_CYCLES = 4,
    parameter int IDLE_CYCLES = 8,
    parameter logic [6:0] CODE_LOW = 7'd1,
    parameter logic [6:0] CODE_HIGH = 7'd100
) (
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

  typedef enum logic [2:0] {
    WAIT_START,
    DISARMED,
    LOW,
    HIGH,
    LOW_AGAIN,
    FINISHED
  } step_t;

  step_t step;
  logic [5:0] count;
  logic good;

  // TEST low or EN_LV low holds every flip-flop in reset
  logic reset_n;
  assign reset_n = test & en_lv;

  // start on a synchronised rising edge of TEST
  logic [2:0] test_sync;
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) test_sync <= '0;
    else test_sync <= {test_sync[1:0], 1'b1};
  end
  logic start;
  assign start = test_sync[1] & ~test_sync[2];

  // comparator and load-flag inputs through two flip-flops
  logic [1:0] ok_lo_sync, ok_hi_sync, flag_sync;
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ok_lo_sync <= '0;
      ok_hi_sync <= '0;
      flag_sync  <= '0;
    end else begin
      ok_lo_sync <= {ok_lo_sync[0], ok_lo};
      ok_hi_sync <= {ok_hi_sync[0], ok_hi};
      flag_sync  <= {flag_sync[0], load_flag};
    end
  end
  logic ok_lo_s, ok_hi_s, flag_s;
  assign ok_lo_s = ok_lo_sync[1];
  assign ok_hi_s = ok_hi_sync[1];
  assign flag_s  = flag_sync[1];

  // what each step expects in its last SAMPLE_CYCLES cycles
  logic expected;
  always_comb begin
    case (step)
      DISARMED:  expected = ~ok_lo_s & ~ok_hi_s;
      LOW:       expected = ok_lo_s & ok_hi_s & ~flag_s;
      HIGH:      expected = ok_lo_s & ok_hi_s & flag_s;
      LOW_AGAIN: expected = ok_lo_s & ok_hi_s & ~flag_s;
      default:   expected = 1'b1;
    endcase
  end

  logic [5:0] length;
  assign length = (step == DISARMED) ? 6'(IDLE_CYCLES) : 6'(WINDOW_CYCLES);
  logic sampling, last;
  assign sampling = count >= length - 6'(SAMPLE_CYCLES);
  assign last = count == length - 6'd1;

  // sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step  <= WAIT_START;
      count <= '0;
      good  <= 1'b1;
      pass  <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (step)
        WAIT_START: begin
          count <= '0;
          good  <= 1'b1;
          if (start) step <= DISARMED;
        end
        DISARMED, LOW, HIGH, LOW_AGAIN: begin
          if (sampling && !expected) good <= 1'b0;
          if (last) begin
            count <= '0;
            case (step)
              DISARMED: step <= LOW;
              LOW:      step <= HIGH;
              HIGH:     step <= LOW_AGAIN;
              default:  step <= FINISHED;
            endcase
          end else begin
            count <= count + 6'd1;
          end
        end
        // PASS and DONE are written one cycle after the last window ends, together with ARM, SINK_EN
        // and CODE falling, because those outputs are registered from the step
        FINISHED: begin
          if (!done) begin
            pass <= good;
            done <= 1'b1;
          end
        end
        default: begin
          step <= FINISHED;
          good <= 1'b0;
        end
      endcase
    end
  end

  // outputs towards load_sink and window_comp, registered so that no decode glitch reaches the sink
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      arm     <= 1'b0;
      sink_en <= 1'b0;
      code    <= '0;
    end else begin
      arm     <= step == LOW || step == HIGH || step == LOW_AGAIN;
      sink_en <= step == LOW || step == HIGH || step == LOW_AGAIN;
      code    <= step == HIGH ? CODE_HIGH : (step == LOW || step == LOW_AGAIN) ? CODE_LOW : 7'd0;
    end
  end

endmodule
