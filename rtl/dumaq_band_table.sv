// ==============================================================================
// dumaq_band_table.sv  --  band model constants (generated)
// ==============================================================================
// Written by model/band_table.py with r = C_u / C_min = 0.0476; do not edit.
`timescale 1ps/1ps

module dumaq_band_table (
    input  logic [5:0]  ratio_band,
    input  logic [5:0]  inverse_band,
    output logic [13:0] ratio,      // f(b) / f(0), UQ3.11
    output logic [15:0] inverse     // f(0) / f(b), UQ1.15
);

    always_comb begin
        case (ratio_band)
            6'd0 : ratio = 14'd2048;
            6'd1 : ratio = 14'd2073;
            6'd2 : ratio = 14'd2098;
            6'd3 : ratio = 14'd2124;
            6'd4 : ratio = 14'd2150;
            6'd5 : ratio = 14'd2178;
            6'd6 : ratio = 14'd2206;
            6'd7 : ratio = 14'd2234;
            6'd8 : ratio = 14'd2264;
            6'd9 : ratio = 14'd2294;
            6'd10: ratio = 14'd2325;
            6'd11: ratio = 14'd2357;
            6'd12: ratio = 14'd2389;
            6'd13: ratio = 14'd2423;
            6'd14: ratio = 14'd2458;
            6'd15: ratio = 14'd2493;
            6'd16: ratio = 14'd2530;
            6'd17: ratio = 14'd2568;
            6'd18: ratio = 14'd2606;
            6'd19: ratio = 14'd2647;
            6'd20: ratio = 14'd2688;
            6'd21: ratio = 14'd2731;
            6'd22: ratio = 14'd2775;
            6'd23: ratio = 14'd2820;
            6'd24: ratio = 14'd2867;
            6'd25: ratio = 14'd2916;
            6'd26: ratio = 14'd2966;
            6'd27: ratio = 14'd3018;
            6'd28: ratio = 14'd3072;
            6'd29: ratio = 14'd3128;
            6'd30: ratio = 14'd3186;
            6'd31: ratio = 14'd3246;
            6'd32: ratio = 14'd3308;
            6'd33: ratio = 14'd3373;
            6'd34: ratio = 14'd3440;
            6'd35: ratio = 14'd3511;
            6'd36: ratio = 14'd3584;
            6'd37: ratio = 14'd3660;
            6'd38: ratio = 14'd3740;
            6'd39: ratio = 14'd3823;
            6'd40: ratio = 14'd3909;
            6'd41: ratio = 14'd4000;
            6'd42: ratio = 14'd4096;
            6'd43: ratio = 14'd4195;
            6'd44: ratio = 14'd4300;
            6'd45: ratio = 14'd4411;
            6'd46: ratio = 14'd4527;
            6'd47: ratio = 14'd4649;
            6'd48: ratio = 14'd4778;
            6'd49: ratio = 14'd4915;
            6'd50: ratio = 14'd5059;
            6'd51: ratio = 14'd5212;
            6'd52: ratio = 14'd5375;
            6'd53: ratio = 14'd5548;
            6'd54: ratio = 14'd5733;
            6'd55: ratio = 14'd5931;
            6'd56: ratio = 14'd6143;
            6'd57: ratio = 14'd6370;
            6'd58: ratio = 14'd6615;
            6'd59: ratio = 14'd6880;
            6'd60: ratio = 14'd7166;
            6'd61: ratio = 14'd7478;
            6'd62: ratio = 14'd7817;
            6'd63: ratio = 14'd8190;
            default: ratio = 14'd0;
        endcase
    end

    always_comb begin
        case (inverse_band)
            6'd0 : inverse = 16'd32768;
            6'd1 : inverse = 16'd32378;
            6'd2 : inverse = 16'd31988;
            6'd3 : inverse = 16'd31598;
            6'd4 : inverse = 16'd31208;
            6'd5 : inverse = 16'd30818;
            6'd6 : inverse = 16'd30428;
            6'd7 : inverse = 16'd30038;
            6'd8 : inverse = 16'd29648;
            6'd9 : inverse = 16'd29257;
            6'd10: inverse = 16'd28867;
            6'd11: inverse = 16'd28477;
            6'd12: inverse = 16'd28087;
            6'd13: inverse = 16'd27697;
            6'd14: inverse = 16'd27307;
            6'd15: inverse = 16'd26917;
            6'd16: inverse = 16'd26527;
            6'd17: inverse = 16'd26137;
            6'd18: inverse = 16'd25747;
            6'd19: inverse = 16'd25357;
            6'd20: inverse = 16'd24967;
            6'd21: inverse = 16'd24577;
            6'd22: inverse = 16'd24187;
            6'd23: inverse = 16'd23797;
            6'd24: inverse = 16'd23407;
            6'd25: inverse = 16'd23017;
            6'd26: inverse = 16'd22627;
            6'd27: inverse = 16'd22236;
            6'd28: inverse = 16'd21846;
            6'd29: inverse = 16'd21456;
            6'd30: inverse = 16'd21066;
            6'd31: inverse = 16'd20676;
            6'd32: inverse = 16'd20286;
            6'd33: inverse = 16'd19896;
            6'd34: inverse = 16'd19506;
            6'd35: inverse = 16'd19116;
            6'd36: inverse = 16'd18726;
            6'd37: inverse = 16'd18336;
            6'd38: inverse = 16'd17946;
            6'd39: inverse = 16'd17556;
            6'd40: inverse = 16'd17166;
            6'd41: inverse = 16'd16776;
            6'd42: inverse = 16'd16386;
            6'd43: inverse = 16'd15996;
            6'd44: inverse = 16'd15606;
            6'd45: inverse = 16'd15215;
            6'd46: inverse = 16'd14825;
            6'd47: inverse = 16'd14435;
            6'd48: inverse = 16'd14045;
            6'd49: inverse = 16'd13655;
            6'd50: inverse = 16'd13265;
            6'd51: inverse = 16'd12875;
            6'd52: inverse = 16'd12485;
            6'd53: inverse = 16'd12095;
            6'd54: inverse = 16'd11705;
            6'd55: inverse = 16'd11315;
            6'd56: inverse = 16'd10925;
            6'd57: inverse = 16'd10535;
            6'd58: inverse = 16'd10145;
            6'd59: inverse = 16'd9755;
            6'd60: inverse = 16'd9365;
            6'd61: inverse = 16'd8975;
            6'd62: inverse = 16'd8585;
            6'd63: inverse = 16'd8194;
            default: inverse = 16'd0;
        endcase
    end

endmodule
