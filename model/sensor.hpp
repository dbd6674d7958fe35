// ---------------------------------------------------------------------------
// sensor.hpp     Chopped delta-sigma charge sensor
// ---------------------------------------------------------------------------
#pragma once

#include "params.hpp"

#include <cstdint>
#include <random>

enum class SensorBit { model, stuck_low, stuck_high, random };

// x[k] = s[k] (g1 dv1 + gc dvctrl + offset_ahead) + offset_after + noise n[k]
// u[k] = u[k-1] + x[k] - feedback (2 bit[k-1] - 1)
// bit[k] = u[k] > 0
class Sensor
{
public:
    Sensor(const LoopParams& params, uint64_t seed);

    // One sample at the rising edge of smp, with chop high for s = +1. While
    // hold is high the follower's gate sits at its bias point and passes no
    // change of v1 or vctrl.
    bool sample(double v1, double vctrl, bool chop, bool hold);

    // Test hooks
    void set_bit_mode(SensorBit mode) { mode_ = mode; }
    void set_noise_scale(double scale) { noise_scale_ = scale; }
    void set_offsets(double ahead_v, double after_v);

    double integrator() const { return u_; }
    bool   last_bit() const { return bit_; }

private:
    double unit_normal();

    double gain_v1_, gain_vctrl_, feedback_;
    double offset_ahead_, offset_after_, noise_;
    double noise_scale_ = 1;
    SensorBit mode_     = SensorBit::model;

    std::mt19937_64 random_;
    bool   started_ = false;
    double v1_ = 0, vctrl_ = 0;
    double u_  = 0;
    bool   bit_ = false;
    bool   spare_ready_ = false;
    double spare_       = 0;
};
