// regs: eight 8-bit registers on a synchronous bus (clk_ref). A write is taken on the
// rising clk_ref edge where we = 1; rdata is registered: it gives the register that addr
// named at the previous edge. A write that is out of range, sets a reserved bit or names a
// read-only register is refused: the old value stays and EVENTS.bus_err (hence
// STATUS.error) is set (design review DR11). Register map (docs/interfaces.md, "Logic: ctrl"):
//   0 CTRL      rw  0 restart (write 1: start over; reads 0)  1 band_ovr  2 code_ovr
//                   3 open_loop  4 err_clr (write 1: clear EVENTS; reads 0)  7:5 reserved, 0
//   1 N         rw  divide ratio 12..18, reset 16; a write starts over with the divider reset
//   2 BAND_OVR  rw  band used when band_ovr is set, 0..7, reset 4
//   3 CODE_OVR  rw  pump code used when code_ovr is set, 0..15, reset 8
//   4 STATUS    ro  0 lock  1 lor  2 error  5:3 seq state  7:6 0
//   5 BAND_CODE ro  2:0 band applied  3 0  7:4 pump code applied
//   6 TRIM_D    ro  D of the last trim, 0..255
//   7 EVENTS    ro  sticky, cleared by err_clr: 0 bus_err  1 trim_err  2 cnt_tmo  3 lock_tmo
//                   4 lor_seen  5 lock_lost  7:6 0;  STATUS.error = OR of bits 3:0
module regs (
  input  logic       clk,            // clk_ref
  input  logic       rst_n,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  // to seq
  output logic [4:0] n_val,
  output logic [2:0] band_ovr_val,
  output logic [3:0] code_ovr_val,
  output logic       band_ovr,
  output logic       code_ovr,
  output logic       open_loop,
  output logic       start,          // one-cycle pulse: restart, or N written
  // status from seq and the detectors
  input  logic       lock,
  input  logic       lor,            // synchronised
  input  logic [2:0] state,
  input  logic [2:0] band,
  input  logic [3:0] code,
  input  logic [7:0] trim_d,
  // event pulses
  input  logic       ev_trim_err,
  input  logic       ev_cnt_tmo,
  input  logic       ev_lock_tmo,
  input  logic       ev_lor,
  input  logic       ev_lost
);
  localparam logic [2:0] A_CTRL      = 3'd0;
  localparam logic [2:0] A_N         = 3'd1;
  localparam logic [2:0] A_BAND_OVR  = 3'd2;
  localparam logic [2:0] A_CODE_OVR  = 3'd3;
  localparam logic [2:0] A_STATUS    = 3'd4;
  localparam logic [2:0] A_BAND_CODE = 3'd5;
  localparam logic [2:0] A_TRIM_D    = 3'd6;
  localparam logic [2:0] A_EVENTS    = 3'd7;

  localparam logic [4:0] N_RST = 5'd16;
  localparam logic [7:0] N_MIN = 8'd12;
  localparam logic [7:0] N_MAX = 8'd18;

  logic       ok;                    // this write is in range
  logic       refuse;
  logic       err_clr;
  logic [5:0] events;
  logic [7:0] rmux;
  logic [2:0] ctrl_rsv;              // reserved CTRL bits of this write
  logic       err_any;

  assign ctrl_rsv = wdata[7:5];
  assign err_any  = |events[3:0];

  always_comb begin
    case (addr)
      A_CTRL:     ok = (ctrl_rsv == 3'b000);
      A_N:        ok = (wdata >= N_MIN) && (wdata <= N_MAX);
      A_BAND_OVR: ok = (wdata <= 8'd7);
      A_CODE_OVR: ok = (wdata <= 8'd15);
      default:    ok = 1'b0;         // read-only registers
    endcase
  end

  assign refuse  = we && !ok;
  assign err_clr = we && ok && (addr == A_CTRL) && wdata[4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n_val        <= N_RST;
      band_ovr_val <= 3'd4;
      code_ovr_val <= 4'd8;
      band_ovr     <= 1'b0;
      code_ovr     <= 1'b0;
      open_loop    <= 1'b0;
      start        <= 1'b0;
    end else begin
      start <= 1'b0;
      if (we && ok) begin
        case (addr)
          A_CTRL: begin
            band_ovr  <= wdata[1];
            code_ovr  <= wdata[2];
            open_loop <= wdata[3];
            start     <= wdata[0];
          end
          A_N: begin
            n_val <= wdata[4:0];
            start <= 1'b1;           // DR8: a new N always starts over with the divider reset
          end
          A_BAND_OVR: band_ovr_val <= wdata[2:0];
          A_CODE_OVR: code_ovr_val <= wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  // Sticky events: a new event wins over a clear in the same cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      events <= '0;
    end else begin
      events <= (err_clr ? 6'b0 : events)
              | {ev_lost, ev_lor, ev_lock_tmo, ev_cnt_tmo, ev_trim_err, refuse};
    end
  end

  always_comb begin
    case (addr)
      A_CTRL:      rmux = {4'b0000, open_loop, code_ovr, band_ovr, 1'b0};
      A_N:         rmux = {3'b000, n_val};
      A_BAND_OVR:  rmux = {5'b00000, band_ovr_val};
      A_CODE_OVR:  rmux = {4'b0000, code_ovr_val};
      A_STATUS:    rmux = {2'b00, state, err_any, lor, lock};
      A_BAND_CODE: rmux = {code, 1'b0, band};
      A_TRIM_D:    rmux = trim_d;
      A_EVENTS:    rmux = {2'b00, events};
      default:     rmux = 8'h00;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else        rdata <= rmux;
  end
endmodule
