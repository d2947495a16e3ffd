// Reset test of clamon_logic
`timescale 1ps / 1ps
module reset_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_clk = 1'b0;
    logic [31:0] mon = 32'h0000ffff;
    logic        bus_sel = 1'b0;
    logic        bus_wr = 1'b0;
    logic [3:0]  bus_addr = 4'd0;
    logic [15:0] bus_wdata = 16'd0;

    logic [15:0] bus_rdata;
    logic        bias_en;
    logic        pfd_en;
    logic [1:0]  ctl_sel;
    logic [3:0]  trim;
    logic [4:0]  div_n;
    logic [15:1] band_en;
    logic [3:0]  mon_load;
    logic        zero;
    logic        locked;
    logic        cal_fail;

    clamon_logic dut (.*);

    // Run ref_clk alone; div_clk stays still, as it does before bias
    always #2000 ref_clk = ~ref_clk;

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    initial begin
        int unknown;

        // Hold reset for four cycles, then release it between clock edges
        repeat (4) @(posedge ref_clk);
        #1000 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1000;

        unknown = unknown_bits(64'(bus_rdata), 16) + unknown_bits(64'(bias_en), 1) + unknown_bits(64'(pfd_en), 1)
                + unknown_bits(64'(ctl_sel), 2) + unknown_bits(64'(trim), 4) + unknown_bits(64'(div_n), 5)
                + unknown_bits(64'(band_en), 15) + unknown_bits(64'(mon_load), 4) + unknown_bits(64'(zero), 1)
                + unknown_bits(64'(locked), 1) + unknown_bits(64'(cal_fail), 1);
        $display("reset_tb: bus_rdata=%b bias_en=%b pfd_en=%b ctl_sel=%b trim=%b div_n=%b band_en=%b mon_load=%b zero=%b locked=%b cal_fail=%b",
                 bus_rdata, bias_en, pfd_en, ctl_sel, trim, div_n, band_en, mon_load, zero, locked, cal_fail);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
