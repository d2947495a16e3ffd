// Load table at every band and divider ratio
module mon_load_tb;
    logic [4:0] n;
    logic [3:0] band;
    logic [3:0] load;

    mon_load dut (.n, .band, .load);

    // Print one line per band and ratio
    initial begin
        for (int ratio = 10; ratio <= 20; ratio++) begin
            for (int code = 0; code < 16; code++) begin
                n = 5'(ratio);
                band = 4'(code);
                #1;
                $display("band %0d n %0d load %0d", band, n, load);
            end
        end
        $display("mon_load_tb: done");
        $finish;
    end
endmodule
