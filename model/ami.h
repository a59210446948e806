// ----------------------------------------------------------------------------
// ami.h  IBIS-AMI receiver entry points and corner texts
// ----------------------------------------------------------------------------

#pragma once

#include <cstddef>

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace etalon {

// Parameter files built into the object, one a corner
struct CornerText {
    const char* corner;
    const char* origin;
    const char* text;
};

extern const CornerText corner_texts[];
extern const std::size_t corner_text_count;

}  // namespace etalon

AMI_EXPORT long AMI_Init(double* impulse_matrix, long row_size, long aggressors,
                         double sample_interval, double bit_time, char* AMI_parameters_in,
                         char** AMI_parameters_out, void** AMI_memory_handle, char** msg);

AMI_EXPORT long AMI_GetWave(double* wave, long wave_size, double* clock_times,
                            char** AMI_parameters_out, void* AMI_memory);

AMI_EXPORT long AMI_Close(void* AMI_memory);
