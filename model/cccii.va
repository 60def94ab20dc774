// cccii conveyor model

`include "constants.vams"
`include "disciplines.vams"

module cccii(y, x, z1, z2, vss);
    inout y, x, z1, z2, vss;
    electrical y, x, z1, z2, vss;
    electrical ylag, lag1, lag2;

    // bias code, I0 = N x iref/16
    parameter real n = 15 from [1:15];

    // operating point of the block testbench
    parameter real vy0 = 0.5;
    parameter real vx0 = 0.5;
    parameter real vz10 = 0.5;
    parameter real vz20 = 0.5;
    parameter real iz10 = 0;
    parameter real iz20 = 0;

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

    // Z ports at N = 1 and N = 15, with the feed from Y when X is open
    parameter real alpha1_1 = 1;
    parameter real alpha1_15 = 1;
    parameter real pole1_1 = 1e5 from (0:inf);
    parameter real pole1_15 = 1e6 from (0:inf);
    parameter real gz1_1 = 0;
    parameter real gz1_15 = 0;
    parameter real cz1_1 = 0;
    parameter real cz1_15 = 0;
    parameter real gyz1_1 = 0;
    parameter real gyz1_15 = 0;
    parameter real cyz1_1 = 0;
    parameter real cyz1_15 = 0;
    parameter real alpha2_1 = 1;
    parameter real alpha2_15 = 1;
    parameter real pole2_1 = 1e5 from (0:inf);
    parameter real pole2_15 = 1e6 from (0:inf);
    parameter real gz2_1 = 0;
    parameter real gz2_15 = 0;
    parameter real cz2_1 = 0;
    parameter real cz2_15 = 0;
    parameter real gyz2_1 = 0;
    parameter real gyz2_15 = 0;
    parameter real cyz2_1 = 0;
    parameter real cyz2_15 = 0;

    // The X reactance is given as the phase of Zx at 0.6 kHz x N, near f0.
    parameter real f_unit = 600 from (0:inf);

    real k, rx, taux, beta, tauy, cy, ix;
    real alpha1, tau1, gz1, cz1, gyz1, cyz1, alpha2, tau2, gz2, cz2, gyz2, cyz2;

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
        alpha1 = tune(alpha1_1, alpha1_15, k);
        tau1 = 1 / (2 * `M_PI * tune(pole1_1, pole1_15, k));
        gz1 = tune(gz1_1, gz1_15, k);
        cz1 = tune(cz1_1, cz1_15, k);
        gyz1 = tune(gyz1_1, gyz1_15, k);
        cyz1 = tune(cyz1_1, cyz1_15, k);
        alpha2 = tune(alpha2_1, alpha2_15, k);
        tau2 = 1 / (2 * `M_PI * tune(pole2_1, pole2_15, k));
        gz2 = tune(gz2_1, gz2_15, k);
        cz2 = tune(cz2_1, cz2_15, k);
        gyz2 = tune(gyz2_1, gyz2_15, k);
        cyz2 = tune(cyz2_1, cyz2_15, k);

        // draw only the Y capacitance
        I(y, vss) <+ cy * ddt(V(y, vss));

        // follow Y at X after a lag, through Rx and its reactance
        I(ylag, vss) <+ V(ylag, vss) - V(y, vss) + tauy * ddt(V(ylag, vss));
        ix = I(x, vss);
        V(x, vss) <+ vx0 + beta * (V(ylag, vss) - vy0) + rx * (ix + taux * ddt(ix));

        // copy the X current to each Z after a lag, beside the Z admittance
        I(lag1, vss) <+ V(lag1, vss) - ix + tau1 * ddt(V(lag1, vss));
        I(lag2, vss) <+ V(lag2, vss) - ix + tau2 * ddt(V(lag2, vss));
        I(z1, vss) <+ iz10 + alpha1 * V(lag1, vss) + gz1 * (V(z1, vss) - vz10) + cz1 * ddt(V(z1, vss));
        I(z2, vss) <+ iz20 + alpha2 * V(lag2, vss) + gz2 * (V(z2, vss) - vz20) + cz2 * ddt(V(z2, vss));

        // feed Y to each Z through the X stage's own capacitances
        I(z1, vss) <+ gyz1 * (V(y, vss) - vy0) + cyz1 * ddt(V(y, vss));
        I(z2, vss) <+ gyz2 * (V(y, vss) - vy0) + cyz2 * ddt(V(y, vss));
    end
endmodule
