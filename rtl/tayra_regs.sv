`timescale 1ps / 1ps

module tayra_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bus_write,
    input  logic [3:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,
    input  logic        locked,
    input  logic        lost_event,
    input  logic        timeout_event,
    input  logic        cal_failed,
    input  logic        tracking,
    input  logic [3:0]  state,
    input  logic [2:0]  gain_step,
    input  logic [3:0]  band,
    input  logic [9:0]  code,
    input  logic [11:0] last_count,
    output logic [3:0]  divide,
    output logic        manual,
    output logic [3:0]  manual_band,
    output logic [9:0]  manual_code,
    output logic [2:0]  gain_floor,
    output logic        calibrate,
    output logic        relock,
    output logic        lock_lost
);

  logic timed_out;

  localparam logic [3:0] DIVIDE = 4'h0;
  localparam logic [3:0] MANUAL = 4'h1;
  localparam logic [3:0] GAIN = 4'h2;
  localparam logic [3:0] COMMAND = 4'h3;
  localparam logic [3:0] STATUS = 4'h4;
  localparam logic [3:0] CODE = 4'h5;
  localparam logic [3:0] COUNT = 4'h6;

  logic write_divide;
  logic new_divide;

  assign write_divide = bus_write && bus_address == DIVIDE;
  assign new_divide   = bus_write_data[15:4] == '0 && bus_write_data[3:0] >= 4'd6 && bus_write_data[3:0] <= 4'd10;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divide      <= 4'd8;
      manual      <= 1'b0;
      manual_band <= 4'd8;
      manual_code <= 10'd512;
      gain_floor  <= 3'd4;
      calibrate   <= 1'b0;
      relock      <= 1'b0;
      lock_lost   <= 1'b0;
      timed_out   <= 1'b0;
    end else begin
      calibrate <= 1'b0;
      relock    <= 1'b0;

      // a new divide ratio needs a new band, so it starts a calibration
      if (write_divide && new_divide) begin
        divide    <= bus_write_data[3:0];
        calibrate <= bus_write_data[3:0] != divide;
      end

      if (bus_write && bus_address == MANUAL) begin
        manual      <= bus_write_data[15];
        manual_band <= bus_write_data[13:10];
        manual_code <= bus_write_data[9:0];
      end

      // the gain steps run from 0 (1 LSB) to 4 (2^-6 LSB)
      if (bus_write && bus_address == GAIN && bus_write_data[15:3] == '0 && bus_write_data[2:0] <= 3'd4)
        gain_floor <= bus_write_data[2:0];

      if (bus_write && bus_address == COMMAND) begin
        calibrate <= bus_write_data[0];
        relock    <= bus_write_data[1];
      end

      // sticky, write one to clear, a new loss wins over the clear
      if (lost_event) lock_lost <= 1'b1;
      else if (bus_write && bus_address == STATUS && bus_write_data[1]) lock_lost <= 1'b0;
      if (timeout_event) timed_out <= 1'b1;
      else if (bus_write && bus_address == STATUS && bus_write_data[3]) timed_out <= 1'b0;
    end
  end

  // reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_read_data <= '0;
    end else begin
      case (bus_address)
        DIVIDE:  bus_read_data <= {12'd0, divide};
        MANUAL:  bus_read_data <= {manual, 1'b0, manual_band, manual_code};
        GAIN:    bus_read_data <= {13'd0, gain_floor};
        STATUS:  bus_read_data <= {band, tracking, gain_step, state, timed_out, cal_failed, lock_lost, locked};
        CODE:    bus_read_data <= {6'd0, code};
        COUNT:   bus_read_data <= {4'd0, last_count};
        default: bus_read_data <= '0;
      endcase
    end
  end

endmodule
