// Varinga logic for d_cosim

`timescale 1ns / 1ps

// d_cosim maps its pins in order onto the ports and each port from its left
// index, so every vector counts upwards. The outputs are split in two because the
// Icarus shim carries at most 32 bits a port and hangs on a wider one.
module varinga_logic_cosim (
    input  wire [0:17] pins_in,
    output wire [0:15] pins_out,
    output wire [0:19] weights_out
);

    logic [7:0] dout;
    logic [1:0] dither;
    logic       force1, fcode1, force2, fcode2;
    logic       trim_done, trim_error;
    logic [9:0] trim_w1, trim_w2;

    varinga_logic core (
        .clk       (pins_in[0]),
        .rst_n     (pins_in[1]),
        .test_mode (pins_in[2]),
        .d1h       (pins_in[3]),
        .d1l       (pins_in[4]),
        .d2h       (pins_in[5]),
        .d2l       (pins_in[6]),
        .d3h       (pins_in[7]),
        .d3l       (pins_in[8]),
        .d4h       (pins_in[9]),
        .d4l       (pins_in[10]),
        .d5h       (pins_in[11]),
        .d5l       (pins_in[12]),
        .d6h       (pins_in[13]),
        .d6l       (pins_in[14]),
        .f0        (pins_in[15]),
        .f1        (pins_in[16]),
        .f2        (pins_in[17]),
        .dout, .dither, .force1, .fcode1, .force2, .fcode2,
        .trim_done, .trim_error, .trim_w1, .trim_w2
    );

    // Order the output pins, least significant bit first
    wire [15:0] outputs = {trim_error, trim_done, fcode2, force2, fcode1, force1, dither, dout};
    wire [19:0] weights = {trim_w2, trim_w1};

    for (genvar i = 0; i < 16; i++)
        assign pins_out[i] = outputs[i];

    for (genvar i = 0; i < 20; i++)
        assign weights_out[i] = weights[i];

    // Open the logs in the run folder
    integer dout_log, trim_log;

    initial begin
        dout_log = $fopen("dout.txt", "w");
        trim_log = $fopen("trim.txt", "w");
        if (dout_log == 0 || trim_log == 0)
            $fatal(1, "cannot open dout.txt or trim.txt in the current folder");
    end

    // Log every load of the output register
    always @(posedge pins_in[0])
        if (core.rst_int_n) begin
            #0.001;
            $fwrite(dout_log, "%.3f %0d\n", $realtime, dout);
            $fflush(dout_log);
        end

    always @(posedge trim_done or posedge trim_error) begin
        #0.001;
        $fwrite(trim_log, "%.3f %.2f %.2f %0d %0d\n", $realtime, trim_w1 / 4.0,
                trim_w2 / 4.0, trim_done, trim_error);
        $fflush(trim_log);
    end

endmodule
