#include "check/stage.hpp"

namespace udl {

Stages gate_stages()
{
    return {read_back_stage(), playback_stage(), capacitance_stage(), kit_stage(), sta_stage()};
}

Stages report_stages()
{
    return {sweep_stage(), model_stage()};
}

}
