// ----------------------------------------------------------------------------
// dpi.h  DPI functions of the slice model, C linkage
// ----------------------------------------------------------------------------

#pragma once

#ifdef __cplusplus
extern "C" {
#endif

int    model_open(const char* params, int seed);
void   model_pattern(int kind);
void   model_phase_ps(double ps);
void   model_extra_offset_mv(int latch, double mv);
void   model_codes(int tap1, int tap2, int tap3, int trim_e, int trim_o, int trim_x, int lvl);
void   model_word(int* d, int* e);
double model_eye_mv(void);
double model_heye_ui(void);
double model_log10_ber_19db(void);
void   model_close(void);

#ifdef __cplusplus
}
#endif
