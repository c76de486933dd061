// Real-number model of the Chotune LNA for chip-level simulation. On every edge of
// sample_clk it takes rf_in, the wave incident on the 50 ohm input (half the source EMF),
// and gives rf_out, the voltage on a 50 ohm load, so that rf_out / rf_in is S21. Each pin
// code is a bandpass biquad with a cubic term and input-referred noise ahead of it, and the
// output buffer adds a cubic of its own behind it. Every parameter is fitted to the
// extracted core by the model bench.
module chotune #(
    parameter real SAMPLE_HZ = 100.0e9,
    parameter int unsigned SEED = 1,

    // The defaults are the model bench's fit at tt, rounded. A run at another corner
    // takes that corner's fit (chotune_fit.svh in the bench's run folder).

    // 2.4 GHz mode (band1 band0 = 1 1)
    parameter real GAIN_2G4 = 5.663,
    parameter real CENTRE_2G4_HZ = 2.453e9,
    parameter real Q_2G4 = 5.627,
    parameter real NF_2G4_DB = 2.558,
    parameter real CUBIC_2G4 = -7.651,

    // 3.5 GHz mode (0 1)
    parameter real GAIN_3G5 = 7.475,
    parameter real CENTRE_3G5_HZ = 3.442e9,
    parameter real Q_3G5 = 5.646,
    parameter real NF_3G5_DB = 1.830,
    parameter real CUBIC_3G5 = -4.871,

    // 5.2 GHz mode (0 0)
    parameter real GAIN_5G2 = 5.434,
    parameter real CENTRE_5G2_HZ = 4.966e9,
    parameter real Q_5G2 = 5.454,
    parameter real NF_5G2_DB = 3.439,
    parameter real CUBIC_5G2 = -2.184,

    // fourth pin code, 5.2 GHz mode (1 0)
    parameter real GAIN_5G2_ALT = 5.433,
    parameter real CENTRE_5G2_ALT_HZ = 4.966e9,
    parameter real Q_5G2_ALT = 5.453,
    parameter real NF_5G2_ALT_DB = 3.439,
    parameter real CUBIC_5G2_ALT = -2.183,

    // output buffer, every mode
    parameter real CUBIC_OUT = -1.589
) (
    input  logic sample_clk,
    input  logic band0,
    input  logic band1,
    input  real  rf_in,
    output real  rf_out,
    output logic band_unknown
);

    localparam real PI = 3.14159265358979323846;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0_KELVIN = 290.0;
    localparam real R0_OHM = 50.0;

    // band pins
    // The pins have pull-downs on chip, so a floating pin reads 0. An unknown pin
    // selects no mode: the output is held at zero and band_unknown is asserted.
    logic pin0, pin1;
    assign pin0 = (band0 === 1'bz) ? 1'b0 : band0;
    assign pin1 = (band1 === 1'bz) ? 1'b0 : band1;
    assign band_unknown = $isunknown({pin1, pin0});

    // Reported at the first sample that sees unknown pins, so pins left unknown from
    // time zero are reported too.
    logic reported;
    always @(posedge sample_clk) begin
        if (band_unknown && !reported) begin
            $error("chotune: band pins unknown (band1 band0 = %b %b), output held at zero", band1, band0);
        end
        reported <= band_unknown;
    end

    // mode parameters
    task automatic mode(input logic [1:0] code, output real gain, output real centre_hz,
                        output real q, output real nf_db, output real cubic);
        case (code)
            2'b11: begin gain = GAIN_2G4; centre_hz = CENTRE_2G4_HZ; q = Q_2G4; nf_db = NF_2G4_DB; cubic = CUBIC_2G4; end
            2'b01: begin gain = GAIN_3G5; centre_hz = CENTRE_3G5_HZ; q = Q_3G5; nf_db = NF_3G5_DB; cubic = CUBIC_3G5; end
            2'b10: begin gain = GAIN_5G2_ALT; centre_hz = CENTRE_5G2_ALT_HZ; q = Q_5G2_ALT; nf_db = NF_5G2_ALT_DB; cubic = CUBIC_5G2_ALT; end
            default: begin gain = GAIN_5G2; centre_hz = CENTRE_5G2_HZ; q = Q_5G2; nf_db = NF_5G2_DB; cubic = CUBIC_5G2; end
        endcase
    endtask

    // Gaussian sequence: xorshift32 and Box-Muller
    function automatic logic [31:0] xorshift(input logic [31:0] value);
        logic [31:0] next;
        next = value ^ (value << 13);
        next = next ^ (next >> 17);
        next = next ^ (next << 5);
        return next;
    endfunction

    function automatic real uniform(input logic [31:0] value);
        return (real'(value >> 8) + 1.0) / 16777217.0;
    endfunction

    // A compressive cubic x + c x^3 turns over at x = sqrt(-1 / (3 c)), so the input is
    // held there beyond it, and the output saturates instead of folding back.
    function automatic real cubic_term(input real x, input real c);
        real limit, held;
        held = x;
        if (c < 0.0) begin
            limit = $sqrt(-1.0 / (3.0 * c));
            if (held > limit) held = limit;
            if (held < -limit) held = -limit;
        end
        return held + c * held * held * held;
    endfunction

    logic [31:0] state;
    real x1, x2, y1, y2;
    initial begin
        reported = 1'b0;
        state = (SEED == 0) ? 32'h1 : SEED;
        x1 = 0.0;
        x2 = 0.0;
        y1 = 0.0;
        y2 = 0.0;
        rf_out = 0.0;
    end

    always @(posedge sample_clk) begin : sample
        real gain, centre_hz, q, nf_db, cubic;
        real w0, alpha, b0, a1, a2, noise_rms;
        logic [31:0] first, second;
        real gaussian, drive, y, output_voltage;

        mode({pin1, pin0}, gain, centre_hz, q, nf_db, cubic);

        // biquad coefficients
        // H(s) = gain (w0/q) s / (s^2 + (w0/q) s + w0^2), bilinear with prewarping at w0, so
        // H(z) = gain alpha (1 - z^-2) / ((1 + alpha) - 2 cos(w0) z^-1 + (1 - alpha) z^-2)
        // with w0 = 2 pi centre / sample rate and alpha = sin(w0) / (2 q).
        w0 = 2.0 * PI * centre_hz / SAMPLE_HZ;
        alpha = $sin(w0) / (2.0 * q);
        b0 = gain * alpha / (1.0 + alpha);
        a1 = -2.0 * $cos(w0) / (1.0 + alpha);
        a2 = (1.0 - alpha) / (1.0 + alpha);

        // input-referred noise
        // The incident wave's excess noise density is (F - 1) k T0 R0 in V^2/Hz, one-sided,
        // spread from 0 to half the sample rate.
        noise_rms = $sqrt((10.0 ** (nf_db / 10.0) - 1.0) * BOLTZMANN * T0_KELVIN * R0_OHM * SAMPLE_HZ / 2.0);
        first = xorshift(state);
        second = xorshift(first);
        gaussian = $sqrt(-2.0 * $ln(uniform(first))) * $cos(2.0 * PI * uniform(second));

        // cubic ahead of the biquad, in units of the incident wave (1/V^2)
        drive = cubic_term(rf_in, cubic) + noise_rms * gaussian;
        y = b0 * (drive - x2) - a1 * y1 - a2 * y2;

        // output buffer's cubic, in units of the output voltage (1/V^2)
        output_voltage = cubic_term(y, CUBIC_OUT);

        state <= second;
        x2 <= x1;
        x1 <= drive;
        y2 <= y1;
        y1 <= y;
        rf_out <= band_unknown ? 0.0 : output_voltage;
    end

endmodule
