// Successive-approximation controller of the IF offset trim.

`timescale 1ns / 1ps

module lm_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp_out,
    input  logic       scan_en,
    input  logic       scan_load,
    input  logic       scan_in,
    input  logic       pd,
    output logic [4:0] code,
    output logic       half,
    output logic       comp_clk,
    output logic       done,
    output logic       scan_out
);

  localparam logic [4:0] MID_SCALE = 5'b10000;

  logic [4:0] trial;        // one-hot bit under test
  logic [4:0] code_before;  // code held when the search began
  logic       strobe;       // comp_clk before the pd gate
  logic       busy;
  logic       start_last;
  logic [4:0] shift;
  logic       scan_last;

  wire start_edge = start & ~start_last;
  wire scan_store = ~scan_en & scan_last & scan_load;
  wire launch     = start_edge & ~busy & ~pd & ~scan_store;
  wire decide     = busy & strobe & ~pd & ~scan_store;

  // pd ends a search and restores the code held before it, so a later wake-up
  // applies a valid code. A scan write also ends it, and its code is kept.
  // pd is sampled without a synchroniser, like start and the scan pins, so it
  // must meet setup and hold at clk. Only half and comp_clk use it directly.
  wire abandon = busy & (pd | scan_store);

  // comp_out high: if_out is still above vref, so the bit stays
  wire keep = comp_out;

  // CODE REGISTER
  // The register is in the vddd domain, so it keeps its code through pd and a
  // scan write also works while the analog part is powered down.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code        <= MID_SCALE;
      code_before <= MID_SCALE;
    end else if (scan_store) begin
      code <= shift;
    end else if (abandon) begin
      code <= code_before;
    end else if (decide) begin
      code <= (keep ? code : code & ~trial) | (trial >> 1);
    end else if (launch) begin
      code_before <= code;
      code        <= MID_SCALE;
    end
  end

  // SEARCH
  // Each bit takes two clocks: the trial code settles through the DAC and
  // the TIA for one clock, then comp_clk is high for one clock. comp_out is
  // read on the edge that ends the strobe, while the SR latch holds it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial      <= '0;
      strobe     <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      start_last <= 1'b0;
    end else begin
      start_last <= start;

      if (abandon) begin
        trial  <= '0;
        strobe <= 1'b0;
        busy   <= 1'b0;
        done   <= 1'b0;
      end else if (busy) begin
        strobe <= ~strobe;
        if (strobe) begin
          trial <= trial >> 1;
          if (trial[0]) begin
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end else if (launch) begin
        trial  <= MID_SCALE;
        strobe <= 1'b0;
        busy   <= 1'b1;
        done   <= 1'b0;
      end
    end
  end

  // pd takes half and comp_clk low at once, without waiting for a clock edge
  assign half     = busy & ~pd;
  assign comp_clk = strobe & ~pd;

  // SCAN
  // The first scan clock captures the code, later ones shift it out MSB
  // first and recirculate it unless scan_load brings in scan_in. The code
  // register takes the shift register on the first clock after scan_en
  // falls, and only when scan_load is still high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift     <= '0;
      scan_last <= 1'b0;
    end else begin
      scan_last <= scan_en;
      if (scan_en) begin
        if (!scan_last) shift <= code;
        else            shift <= {shift[3:0], scan_load ? scan_in : shift[4]};
      end
    end
  end

  assign scan_out = shift[4];

endmodule
