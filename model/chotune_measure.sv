// Drives the model with one or two tones and writes rf_out, one sample a line
`timescale 1fs / 1fs

module chotune_measure;

    // fitted parameters, written by the model bench
    `include "chotune_fit.svh"

    localparam real PI = 3.14159265358979323846;
    localparam int HALF_PERIOD_FS = int'(0.5e15 / SAMPLE_HZ);

    logic sample_clk = 1'b0;
    logic band0, band1;
    real rf_in = 0.0;
    real rf_out;
    logic band_unknown;

    chotune #(
        .SAMPLE_HZ(SAMPLE_HZ), .SEED(SEED),
        .GAIN_2G4(GAIN_2G4), .CENTRE_2G4_HZ(CENTRE_2G4_HZ), .Q_2G4(Q_2G4), .NF_2G4_DB(NF_2G4_DB), .CUBIC_2G4(CUBIC_2G4),
        .GAIN_3G5(GAIN_3G5), .CENTRE_3G5_HZ(CENTRE_3G5_HZ), .Q_3G5(Q_3G5), .NF_3G5_DB(NF_3G5_DB), .CUBIC_3G5(CUBIC_3G5),
        .GAIN_5G2(GAIN_5G2), .CENTRE_5G2_HZ(CENTRE_5G2_HZ), .Q_5G2(Q_5G2), .NF_5G2_DB(NF_5G2_DB), .CUBIC_5G2(CUBIC_5G2),
        .GAIN_5G2_ALT(GAIN_5G2_ALT), .CENTRE_5G2_ALT_HZ(CENTRE_5G2_ALT_HZ), .Q_5G2_ALT(Q_5G2_ALT),
        .NF_5G2_ALT_DB(NF_5G2_ALT_DB), .CUBIC_5G2_ALT(CUBIC_5G2_ALT), .CUBIC_OUT(CUBIC_OUT)
    ) dut (
        .sample_clk(sample_clk), .band0(band0), .band1(band1),
        .rf_in(rf_in), .rf_out(rf_out), .band_unknown(band_unknown)
    );

    // stimulus from the command line
    int code, settle, samples, handle;
    real tone_a_hz, tone_b_hz, amplitude;
    string path;

    initial begin
        if (!$value$plusargs("code=%d", code) || !$value$plusargs("tone_a_hz=%f", tone_a_hz)
            || !$value$plusargs("tone_b_hz=%f", tone_b_hz) || !$value$plusargs("amplitude=%f", amplitude)
            || !$value$plusargs("settle=%d", settle) || !$value$plusargs("samples=%d", samples)
            || !$value$plusargs("out=%s", path)) begin
            $fatal(1, "usage: +code= +tone_a_hz= +tone_b_hz= +amplitude= +settle= +samples= +out=");
        end
        handle = $fopen(path, "w");
        if (handle == 0) begin
            $fatal(1, "cannot write %s", path);
        end
        band1 = code[1];
        band0 = code[0];

        // A second tone at 0 Hz is left out.
        for (int n = 0; n < settle + samples; n++) begin
            rf_in = amplitude * $sin(2.0 * PI * tone_a_hz * n / SAMPLE_HZ);
            if (tone_b_hz > 0.0) begin
                rf_in = rf_in + amplitude * $sin(2.0 * PI * tone_b_hz * n / SAMPLE_HZ);
            end
            #HALF_PERIOD_FS sample_clk = 1'b1;
            #HALF_PERIOD_FS sample_clk = 1'b0;
            if (n >= settle) begin
                $fdisplay(handle, "%.10e", rf_out);
            end
        end
        // the end marker that the measurements require
        $fdisplay(handle, "end of data");
        $fclose(handle);
        $finish;
    end

endmodule
