// cccii_q conveyor model

`include "constants.vams"
`include "disciplines.vams"

module cccii_q(y, x, z, vss);
    inout y, x, z, vss;
    electrical y, x, z, vss;
    electrical ylag, lag;

    // bias code, I0 = N x iref/16; the Q code is set by the parameters given
    parameter real n = 15 from [1:15];

    // operating point of the block testbench
    parameter real vy0 = 0.5;
    parameter real vx0 = 0.5;
    parameter real vz0 = 0.5;
    parameter real iz0 = 0;

    // X port at N = 1 and N = 15
    parameter real gx_1 = 4.5e-8 from (0:inf);
    parameter real gx_15 = 6.9e-7 from (0:inf);
    parameter real thetax_1 = 0;
    parameter real thetax_15 = 0;
    parameter real beta_1 = 1;
    parameter real beta_15 = 1;
    parameter real poley_1 = 1e5 from (0:inf);
    parameter real poley_15 = 1e6 from (0:inf);
    parameter real cy_1 = 0;
    parameter real cy_15 = 0;

    // Z port at N = 1 and N = 15, with the feed from Y when X is open
    parameter real alpha_1 = 1;
    parameter real alpha_15 = 1;
    parameter real pole_1 = 1e5 from (0:inf);
    parameter real pole_15 = 1e6 from (0:inf);
    parameter real gz_1 = 0;
    parameter real gz_15 = 0;
    parameter real cz_1 = 0;
    parameter real cz_15 = 0;
    parameter real gyz_1 = 0;
    parameter real gyz_15 = 0;
    parameter real cyz_1 = 0;
    parameter real cyz_15 = 0;

    // The X reactance is given as the phase of Zx at 0.6 kHz x N, near f0.
    parameter real f_unit = 600 from (0:inf);

    real k, rx, taux, beta, tauy, cy, ix;
    real alpha, tau, gz, cz, gyz, cyz;

    // Conductances, gains and pole frequencies move in proportion to the bias current.
    analog function real tune;
        input low, high, k;
        real low, high, k;
        tune = low + (high - low) * k;
    endfunction

    analog begin
        // place the code between the measured ends
        k = (n - 1) / 14;
        rx = 1 / tune(gx_1, gx_15, k);
        taux = tune(thetax_1, thetax_15, k) / (2 * `M_PI * f_unit * n);
        beta = tune(beta_1, beta_15, k);
        tauy = 1 / (2 * `M_PI * tune(poley_1, poley_15, k));
        cy = tune(cy_1, cy_15, k);
        alpha = tune(alpha_1, alpha_15, k);
        tau = 1 / (2 * `M_PI * tune(pole_1, pole_15, k));
        gz = tune(gz_1, gz_15, k);
        cz = tune(cz_1, cz_15, k);
        gyz = tune(gyz_1, gyz_15, k);
        cyz = tune(cyz_1, cyz_15, k);

        // draw only the Y capacitance
        I(y, vss) <+ cy * ddt(V(y, vss));

        // follow Y at X after a lag, through Rx and its reactance
        I(ylag, vss) <+ V(ylag, vss) - V(y, vss) + tauy * ddt(V(ylag, vss));
        ix = I(x, vss);
        V(x, vss) <+ vx0 + beta * (V(ylag, vss) - vy0) + rx * (ix + taux * ddt(ix));

        // copy the X current to Z after a lag, beside the Z admittance
        I(lag, vss) <+ V(lag, vss) - ix + tau * ddt(V(lag, vss));
        I(z, vss) <+ iz0 + alpha * V(lag, vss) + gz * (V(z, vss) - vz0) + cz * ddt(V(z, vss));

        // feed Y to Z through the X stage's own capacitances
        I(z, vss) <+ gyz * (V(y, vss) - vy0) + cyz * ddt(V(y, vss));
    end
endmodule
