// Output of a single-pole loop with a slew limit, a time after a step from
// start toward target. A time constant or slew rate of zero means no limit.
function automatic real settle(input real start, input real target, input real elapsed,
                               input real tau, input real slew);
    real step, size, direction, slewing;

    step = target - start;
    size = step < 0.0 ? -step : step;
    direction = step < 0.0 ? -1.0 : 1.0;
    if (tau <= 0.0) return target;
    if (slew <= 0.0 || size <= slew * tau) return target - step * $exp(-elapsed / tau);

    // slewing until the remaining error is slew times tau, then linear
    slewing = (size - slew * tau) / slew;
    if (elapsed <= slewing) return start + direction * slew * elapsed;
    return target - direction * slew * tau * $exp(-(elapsed - slewing) / tau);
endfunction
