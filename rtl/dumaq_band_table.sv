// ==============================================================================
// dumaq_band_table.sv  --  band model constants (generated)
// ==============================================================================
// Written by model/band_table.py with r = C_u / C_min = 0.0584; do not edit.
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
            6'd1 : ratio = 14'd2074;
            6'd2 : ratio = 14'd2100;
            6'd3 : ratio = 14'd2128;
            6'd4 : ratio = 14'd2156;
            6'd5 : ratio = 14'd2184;
            6'd6 : ratio = 14'd2214;
            6'd7 : ratio = 14'd2244;
            6'd8 : ratio = 14'd2275;
            6'd9 : ratio = 14'd2307;
            6'd10: ratio = 14'd2340;
            6'd11: ratio = 14'd2374;
            6'd12: ratio = 14'd2409;
            6'd13: ratio = 14'd2445;
            6'd14: ratio = 14'd2482;
            6'd15: ratio = 14'd2520;
            6'd16: ratio = 14'd2559;
            6'd17: ratio = 14'd2600;
            6'd18: ratio = 14'd2641;
            6'd19: ratio = 14'd2685;
            6'd20: ratio = 14'd2729;
            6'd21: ratio = 14'd2775;
            6'd22: ratio = 14'd2823;
            6'd23: ratio = 14'd2873;
            6'd24: ratio = 14'd2924;
            6'd25: ratio = 14'd2977;
            6'd26: ratio = 14'd3032;
            6'd27: ratio = 14'd3089;
            6'd28: ratio = 14'd3148;
            6'd29: ratio = 14'd3210;
            6'd30: ratio = 14'd3274;
            6'd31: ratio = 14'd3340;
            6'd32: ratio = 14'd3410;
            6'd33: ratio = 14'd3482;
            6'd34: ratio = 14'd3558;
            6'd35: ratio = 14'd3637;
            6'd36: ratio = 14'd3719;
            6'd37: ratio = 14'd3805;
            6'd38: ratio = 14'd3896;
            6'd39: ratio = 14'd3990;
            6'd40: ratio = 14'd4090;
            6'd41: ratio = 14'd4194;
            6'd42: ratio = 14'd4304;
            6'd43: ratio = 14'd4420;
            6'd44: ratio = 14'd4543;
            6'd45: ratio = 14'd4672;
            6'd46: ratio = 14'd4809;
            6'd47: ratio = 14'd4954;
            6'd48: ratio = 14'd5108;
            6'd49: ratio = 14'd5272;
            6'd50: ratio = 14'd5447;
            6'd51: ratio = 14'd5634;
            6'd52: ratio = 14'd5835;
            6'd53: ratio = 14'd6050;
            6'd54: ratio = 14'd6281;
            6'd55: ratio = 14'd6531;
            6'd56: ratio = 14'd6802;
            6'd57: ratio = 14'd7096;
            6'd58: ratio = 14'd7417;
            6'd59: ratio = 14'd7768;
            6'd60: ratio = 14'd8154;
            6'd61: ratio = 14'd8581;
            6'd62: ratio = 14'd9054;
            6'd63: ratio = 14'd9583;
            default: ratio = 14'd0;
        endcase
    end

    always_comb begin
        case (inverse_band)
            6'd0 : inverse = 16'd32768;
            6'd1 : inverse = 16'd32359;
            6'd2 : inverse = 16'd31950;
            6'd3 : inverse = 16'd31541;
            6'd4 : inverse = 16'd31132;
            6'd5 : inverse = 16'd30723;
            6'd6 : inverse = 16'd30314;
            6'd7 : inverse = 16'd29905;
            6'd8 : inverse = 16'd29496;
            6'd9 : inverse = 16'd29087;
            6'd10: inverse = 16'd28678;
            6'd11: inverse = 16'd28269;
            6'd12: inverse = 16'd27860;
            6'd13: inverse = 16'd27451;
            6'd14: inverse = 16'd27042;
            6'd15: inverse = 16'd26633;
            6'd16: inverse = 16'd26224;
            6'd17: inverse = 16'd25816;
            6'd18: inverse = 16'd25407;
            6'd19: inverse = 16'd24998;
            6'd20: inverse = 16'd24589;
            6'd21: inverse = 16'd24180;
            6'd22: inverse = 16'd23771;
            6'd23: inverse = 16'd23362;
            6'd24: inverse = 16'd22953;
            6'd25: inverse = 16'd22544;
            6'd26: inverse = 16'd22135;
            6'd27: inverse = 16'd21726;
            6'd28: inverse = 16'd21317;
            6'd29: inverse = 16'd20908;
            6'd30: inverse = 16'd20499;
            6'd31: inverse = 16'd20090;
            6'd32: inverse = 16'd19681;
            6'd33: inverse = 16'd19272;
            6'd34: inverse = 16'd18863;
            6'd35: inverse = 16'd18454;
            6'd36: inverse = 16'd18045;
            6'd37: inverse = 16'd17636;
            6'd38: inverse = 16'd17227;
            6'd39: inverse = 16'd16818;
            6'd40: inverse = 16'd16409;
            6'd41: inverse = 16'd16000;
            6'd42: inverse = 16'd15591;
            6'd43: inverse = 16'd15182;
            6'd44: inverse = 16'd14773;
            6'd45: inverse = 16'd14364;
            6'd46: inverse = 16'd13955;
            6'd47: inverse = 16'd13546;
            6'd48: inverse = 16'd13137;
            6'd49: inverse = 16'd12728;
            6'd50: inverse = 16'd12320;
            6'd51: inverse = 16'd11911;
            6'd52: inverse = 16'd11502;
            6'd53: inverse = 16'd11093;
            6'd54: inverse = 16'd10684;
            6'd55: inverse = 16'd10275;
            6'd56: inverse = 16'd9866;
            6'd57: inverse = 16'd9457;
            6'd58: inverse = 16'd9048;
            6'd59: inverse = 16'd8639;
            6'd60: inverse = 16'd8230;
            6'd61: inverse = 16'd7821;
            6'd62: inverse = 16'd7412;
            6'd63: inverse = 16'd7003;
            default: inverse = 16'd0;
        endcase
    end

endmodule
