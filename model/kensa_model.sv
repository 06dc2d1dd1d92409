// KENSA real-number model

// The defaults are the model bench's fit at typical in a design run on commit 3c3f665, outside CI.
// The model bench sets every parameter from its own corner's block runs.
module kensa_model #(
    // Segment gain, the low-range fundamental of one unit of segment k over one of segment 0
    parameter real SEGMENT_GAIN_0 = 1.0,
    parameter real SEGMENT_GAIN_1 = 1.021,
    parameter real SEGMENT_GAIN_2 = 1.054,
    parameter real SEGMENT_GAIN_3 = 1.063,
    parameter real SEGMENT_GAIN_4 = 1.042,
    parameter real SEGMENT_GAIN_5 = 1.028,

    // Range bias, delivered amplitude (sqrt mW) and output-stage DC current (mA) of one unit of segment 0
    parameter real UNIT_AMPLITUDE_LO = 0.01977,
    parameter real UNIT_AMPLITUDE_HI = 0.1007,
    parameter real UNIT_CURRENT_LO   = 0.1683,
    parameter real UNIT_CURRENT_HI   = 0.9101,

    // Each range's sensitivity to the segment gain, as its power
    // The low range defines the gains, so its amplitude power is 1 by construction.
    parameter real AMPLITUDE_POWER_LO = 1.0,
    parameter real AMPLITUDE_POWER_HI = 0.2438,
    parameter real CURRENT_POWER_LO   = 1.241,
    parameter real CURRENT_POWER_HI   = 0.4158,

    // Knee compression, saturated amplitude (sqrt mW) and the sharpness of the knee
    parameter real SATURATED_AMPLITUDE = 6.978,
    parameter real KNEE_SHARPNESS      = 1.523,

    // Fall of the DC current with compression, as a power of the amplitude's compression
    parameter real CURRENT_COMPRESSION = 0.7838,

    parameter real VPA = 1.5,
    parameter real FLOOR_DBM = -100.0
) (
    input  logic [5:0] code,
    input  logic [5:0] bias_en,
    input  logic       range_hi,
    input  logic       active,
    output real        pout_dbm,
    output real        idc_ma,
    output real        pdc_mw,
    output logic       unbiased
);

    real segment_gain [6];
    real amplitude_linear;
    real current_linear;
    real amplitude;
    real compression;

    assign segment_gain = '{SEGMENT_GAIN_0, SEGMENT_GAIN_1, SEGMENT_GAIN_2,
                            SEGMENT_GAIN_3, SEGMENT_GAIN_4, SEGMENT_GAIN_5};

    // Flag a segment driven while its gates are still held at ground
    assign unbiased = active && ((code & ~bias_en) != 6'd0);

    always @* begin
        // Sum the unit currents of the segments that are driven and biased
        // A driven segment without bias_en has its gates held at ground, so it adds nothing.
        amplitude_linear = 0.0;
        current_linear = 0.0;
        for (int k = 0; k < 6; k++) begin
            if (active && code[k] && bias_en[k]) begin
                if (range_hi) begin
                    amplitude_linear += (2.0 ** k) * UNIT_AMPLITUDE_HI * segment_gain[k] ** AMPLITUDE_POWER_HI;
                    current_linear += (2.0 ** k) * UNIT_CURRENT_HI * segment_gain[k] ** CURRENT_POWER_HI;
                end else begin
                    amplitude_linear += (2.0 ** k) * UNIT_AMPLITUDE_LO * segment_gain[k] ** AMPLITUDE_POWER_LO;
                    current_linear += (2.0 ** k) * UNIT_CURRENT_LO * segment_gain[k] ** CURRENT_POWER_LO;
                end
            end
        end

        // Compress at the knee
        amplitude = amplitude_linear
            / ((1.0 + (amplitude_linear / SATURATED_AMPLITUDE) ** (2.0 * KNEE_SHARPNESS))
               ** (1.0 / (2.0 * KNEE_SHARPNESS)));
        compression = (amplitude_linear > 0.0) ? amplitude / amplitude_linear : 1.0;

        // Delivered power and output-stage supply
        pout_dbm = (amplitude > 0.0) ? 20.0 * $log10(amplitude) : FLOOR_DBM;
        if (pout_dbm < FLOOR_DBM)
            pout_dbm = FLOOR_DBM;
        idc_ma = current_linear * compression ** CURRENT_COMPRESSION;
        pdc_mw = VPA * idc_ma;
    end

endmodule
