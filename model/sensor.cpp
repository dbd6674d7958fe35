// ---------------------------------------------------------------------------
// sensor.cpp     Chopped delta-sigma charge sensor
// ---------------------------------------------------------------------------
#include "sensor.hpp"

#include <cmath>

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

Sensor::Sensor(const LoopParams& params, uint64_t seed)
    : gain_v1_(params.sensor_gain_v1),
      gain_vctrl_(params.sensor_gain_vctrl),
      feedback_(params.sensor_feedback_v),
      offset_ahead_(params.sensor_offset_ahead_v),
      offset_after_(params.sensor_offset_after_v),
      noise_(params.sensor_noise_v),
      random_(seed)
{
}

void Sensor::set_offsets(double ahead_v, double after_v)
{
    offset_ahead_ = ahead_v;
    offset_after_ = after_v;
}

// Box-Muller on 53-bit uniforms from the engine, so one seed gives the same
// sequence with any standard library.
double Sensor::unit_normal()
{
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    const double scale = 1.0 / 9007199254740992.0;   // 2^-53
    double first, second;
    do {
        first = static_cast<double>(random_() >> 11) * scale;
    } while (first <= 0.0);
    second = static_cast<double>(random_() >> 11) * scale;

    const double radius = std::sqrt(-2.0 * std::log(first));
    const double angle  = 2.0 * pi * second;
    spare_       = radius * std::sin(angle);
    spare_ready_ = true;
    return radius * std::cos(angle);
}

bool Sensor::sample(double v1, double vctrl, bool chop, bool hold)
{
    const double change_v1    = started_ && !hold ? v1 - v1_ : 0.0;
    const double change_vctrl = started_ && !hold ? vctrl - vctrl_ : 0.0;
    v1_      = v1;
    vctrl_   = vctrl;
    started_ = true;

    const double s = chop ? 1.0 : -1.0;
    const double x = s * (gain_v1_ * change_v1 + gain_vctrl_ * change_vctrl + offset_ahead_) +
                     offset_after_ + noise_scale_ * noise_ * unit_normal();
    u_ += x - feedback_ * (bit_ ? 1.0 : -1.0);
    bit_ = u_ > 0;

    switch (mode_) {
    case SensorBit::stuck_low:  return false;
    case SensorBit::stuck_high: return true;
    case SensorBit::random:     return (random_() >> 63) != 0;
    case SensorBit::model:      break;
    }
    return bit_;
}
