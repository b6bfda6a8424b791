// Relative sizes of one bank's four units (f and d halves, p and n sides),
// drawn from the bank's own seed, so that both stages see the same bank.
task automatic draw_bank(input integer bank, input real sigma,
                         output real fp, output real dp, output real fn, output real dn);
    integer seed;
    seed = model_seed(100 * (bank + 1));
    fp = 1.0 + sigma * `STANDARD_NORMAL(seed);
    dp = 1.0 + sigma * `STANDARD_NORMAL(seed);
    fn = 1.0 + sigma * `STANDARD_NORMAL(seed);
    dn = 1.0 + sigma * `STANDARD_NORMAL(seed);
endtask
