// tc_regs: APB register block of the controller, on pclk; status arrives through synchronisers,
// restart and lol clear leave as toggles that the clk side synchronises and turns into pulses
`timescale 1ns / 1ps
//
// 0x00 ID      r   0x5833_0002
// 0x04 CTRL    rw  [0] trim_en (1), [1] auto_restart (0); w [8] = 1: restart (reads 0)
// 0x08 OVR     rw  [0] band override (0), [6:4] band (0), [8] code override (0), [15:12] code0,
//                  [19:16] code4, [23:20] code8 (8 each); taken at a restart only
// 0x0C DWAIT   rw  [16] AUTO (1): the clamp's and the trim's waits taken from the band the search keeps (a
//                  coarse measure of T, tripler_ctrl), [7:0] and [15:8] then unused; with AUTO = 0, [7:0] the
//                  trim's decision wait for a step of one code, [15:8] the wait added for each doubling of the
//                  step, both in clk cycles, and DWAIT + DSTEP the clamp's wait (reset 23, 8: the values for a
//                  200 MHz reference; 18, 6 at 160 MHz and 28, 10 at 250 MHz). A write of the former map (bit 16
//                  clear, e.g. 0x0612) gives the register's counts as before. Written before rst_n rises or a
//                  restart.
// 0x10 STATUS  r   [3:0] state, [6:4] band, [8] lock, [9] lol, [10] start done, [11] trim_fail,
//                  [13:12] retries, [15:14] pis whose trim needed pi 0, [19:16] code0, [23:20] code4, [27:24] code8,
//                  [28] ref_lost, [29] gap: a missing reference pulse flagged while locked (sticky, cleared by
//                  LOLCLR) (bit by bit through synchronisers: read twice while it changes)
// 0x14 LOLCLR  w   [0] = 1: clear lol (reads 0)
// Any other address, or an unaligned one: pslverr. pready is always 1.
module tc_regs (
  input  logic        pclk, presetn, psel, penable, pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready, pslverr,
  input  logic [31:0] status,        // clk domain, synchronised here bit by bit
  output logic        trim_en,       // CTRL[0]
  output logic        auto_restart,  // CTRL[1]
  output logic        restart_tgl,   // toggles on a write of CTRL[8] = 1
  output logic        ovr_band_en,   // OVR[0]
  output logic [2:0]  ovr_band,      // OVR[6:4]
  output logic        ovr_code_en,   // OVR[8]
  output logic [3:0]  ovr_code0,     // OVR[15:12]
  output logic [3:0]  ovr_code4,     // OVR[19:16]
  output logic [3:0]  ovr_code8,     // OVR[23:20]
  output logic [7:0]  dwait,         // DWAIT[7:0]
  output logic [7:0]  dstep,         // DWAIT[15:8]
  output logic        wauto,         // DWAIT[16]
  output logic        lolclr_tgl     // toggles on a write of LOLCLR[0] = 1
);
  localparam logic [5:0] A_ID = 6'h00, A_CTRL = 6'h04, A_OVR = 6'h08, A_DWAIT = 6'h0C,
                         A_STATUS = 6'h10, A_LOLCLR = 6'h14;
  localparam logic [31:0] ID = 32'h5833_0002;   // "X3", revision 2
  // With AUTO = 0 a decision waits DWAIT + DSTEP x ceil(log2 n) after a step of n codes (with AUTO the same
  // settling time in the band's clk cycles, tc_trim). The averagers at ss (218/30 ns, the
  // slowest; pi step 5.59 ps at ss) settle to 0.85 ps of a step of n codes (0.15 ps left to earlier steps'
  // tails) in 443 + 151 log2 n ns: 23 and 8 cycles of 20 ns (200 MHz reference) give 460 + 160 L ns. At
  // 250 MHz they give 368 + 128 L ns: settled at tt and ff (tau1 167, 128 ns), not at ss (1.2 ps after a
  // one-code step), hence the write of 28, 10 there; at 160 MHz they are 1.25 times longer than needed, and
  // 18, 6 (450 + 150 L ns) meet 443 + 151 L ns for every L the trim uses (0..5).
  localparam logic [7:0]  DWAIT_RST = 8'd23;
  localparam logic [7:0]  DSTEP_RST = 8'd8;

  logic [31:0] status_s;
  tc_sync #(.W(32)) u_sync_status (.clk(pclk), .rst_n(presetn), .d(status), .q(status_s));

  logic mapped, wr;
  always_comb begin
    case (paddr)
      A_ID, A_CTRL, A_OVR, A_DWAIT, A_STATUS, A_LOLCLR: mapped = 1'b1;
      default:                                          mapped = 1'b0;
    endcase
  end
  assign wr      = psel & penable & pwrite & mapped;
  assign pready  = 1'b1;
  assign pslverr = psel & penable & ~mapped;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      trim_en      <= 1'b1;
      auto_restart <= 1'b0;
      restart_tgl  <= 1'b0;
      ovr_band_en  <= 1'b0;
      ovr_band     <= 3'd0;
      ovr_code_en  <= 1'b0;
      ovr_code0    <= 4'd8;
      ovr_code4    <= 4'd8;
      ovr_code8    <= 4'd8;
      dwait        <= DWAIT_RST;
      dstep        <= DSTEP_RST;
      wauto        <= 1'b1;
      lolclr_tgl   <= 1'b0;
    end else if (wr) begin
      case (paddr)
        A_CTRL: begin
          trim_en      <= pwdata[0];
          auto_restart <= pwdata[1];
          if (pwdata[8]) restart_tgl <= ~restart_tgl;
        end
        A_OVR: begin
          ovr_band_en <= pwdata[0];
          ovr_band    <= pwdata[6:4];
          ovr_code_en <= pwdata[8];
          ovr_code0   <= pwdata[15:12];
          ovr_code4   <= pwdata[19:16];
          ovr_code8   <= pwdata[23:20];
        end
        A_DWAIT: begin
          dwait <= pwdata[7:0];
          dstep <= pwdata[15:8];
          wauto <= pwdata[16];
        end
        A_LOLCLR: if (pwdata[0]) lolclr_tgl <= ~lolclr_tgl;
        default: ;   // ID and STATUS are read-only; a write is ignored
      endcase
    end

  always_comb begin
    prdata = 32'd0;
    if (psel) begin
      case (paddr)
        A_ID:     prdata = ID;
        A_CTRL:   prdata = {30'd0, auto_restart, trim_en};
        A_OVR:    prdata = {8'd0, ovr_code8, ovr_code4, ovr_code0, 3'd0, ovr_code_en, 1'b0, ovr_band, 3'd0,
                            ovr_band_en};
        A_DWAIT:  prdata = {15'd0, wauto, dstep, dwait};
        A_STATUS: prdata = status_s;
        default:  prdata = 32'd0;
      endcase
    end
  end
endmodule
