// Background trim calibration of the two sub-ADC comparators.
// Each conversion, the stage code (DH, DL) and the range flags (FH, FL) say whether a comparator
// threshold sits too high or too low. The engine counts those events over a window of conversions
// and then steps each comparator's trim code by one toward balance, saturating at -8 and +7.
// A positive code raises the upper threshold and lowers the lower one, so both codes step down on
// the event seen with D = 0.
// The stage's flags of a conversion are strobed after its PHI2, so at each CLK rise the engine
// takes the code of the conversion ending then and the flags of the one before. It keeps the code
// for one clock and pairs it with those flags at the next rise.

module calibration_engine #(
    parameter int WINDOW_LOG2 = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              dh,
    input  logic              dl,
    input  logic              fh,
    input  logic              fl,
    output logic signed [3:0] trim_high,
    output logic signed [3:0] trim_low
);

    localparam int COUNT_WIDTH = WINDOW_LOG2 + 2;
    localparam logic signed [3:0] CODE_MIN = -4'sd8;
    localparam logic signed [3:0] CODE_MAX = 4'sd7;

    logic [WINDOW_LOG2-1:0] conversion;
    logic signed [COUNT_WIDTH-1:0] balance_high, balance_low;
    logic signed [COUNT_WIDTH-1:0] vote_high, vote_low;
    logic dh_held, dl_held, held;
    logic middle, upper, lower, window_end;

    // code of the conversion whose flags arrive at the next edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dh_held <= 1'b0;
            dl_held <= 1'b0;
            held    <= 1'b0;
        end else begin
            dh_held <= dh;
            dl_held <= dl;
            held    <= 1'b1;
        end
    end

    // stage code
    // DH and DL together never come from the decoder; such a conversion is read as D = 0
    assign upper  = dh_held & ~dl_held;
    assign lower  = dl_held & ~dh_held;
    assign middle = ~(upper ^ lower);

    // events of the held conversion
    // The first edge after reset has no code held, so its flags are not counted.
    always_comb begin
        vote_high = '0;
        vote_low  = '0;
        if (held) begin
            if (middle && fh) vote_high = -1;
            if (upper && fl)  vote_high = 1;
            if (middle && fl) vote_low  = -1;
            if (lower && fh)  vote_low  = 1;
        end
    end

    assign window_end = &conversion;

    function automatic logic signed [3:0] step(input logic signed [3:0] code,
                                               input logic signed [COUNT_WIDTH-1:0] balance);
        if (balance > 0 && code != CODE_MAX) return code + 4'sd1;
        if (balance < 0 && code != CODE_MIN) return code - 4'sd1;
        return code;
    endfunction

    // window and trim codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            conversion   <= '0;
            balance_high <= '0;
            balance_low  <= '0;
            trim_high    <= '0;
            trim_low     <= '0;
        end else begin
            conversion <= conversion + 1'b1;
            if (window_end) begin
                trim_high    <= step(trim_high, balance_high + vote_high);
                trim_low     <= step(trim_low, balance_low + vote_low);
                balance_high <= '0;
                balance_low  <= '0;
            end else begin
                balance_high <= balance_high + vote_high;
                balance_low  <= balance_low + vote_low;
            end
        end
    end

endmodule
