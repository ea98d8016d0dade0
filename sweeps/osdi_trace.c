/* Diagnostic for the stopped transient of `make stop-repro`, built by `make stop-trace`.
 *
 * An OSDI library that stands in for one of the kit's compiled models: it loads the real library
 * (REAL, given at compile time), hands ngspice the same descriptors, and wraps each descriptor's
 * eval. From OSDI_TRACE_FROM seconds on, it prints the terminal voltages that the first Newton
 * iterate of every new time point hands one instance (names holding OSDI_TRACE_INST), and the
 * evaluations whose voltages or residuals are not finite. It changes no value.
 *
 * The field offsets are those of the descriptor layout of OSDI 0.4, the version of the kit's
 * libraries (OSDI_VERSION_MINOR = 4, descriptor size 360 bytes): nodes at 16, node mapping offset
 * at 96, eval at 152; a node record is 48 bytes with its residual offsets at 24 and 28.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#define AT(type, base, offset) (*(type *)((char *)(base) + (offset)))

typedef struct {
    void *paras[4];
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimInfo;
typedef uint32_t (*Eval)(void *handle, void *inst, void *model, SimInfo *info);

uint32_t OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR, OSDI_NUM_DESCRIPTORS, OSDI_DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN, OSDI_DISCIPLINES_LEN, OSDI_ATTRIBUTES_LEN;
char OSDI_DESCRIPTORS[4096] __attribute__((aligned(16)));
char OSDI_NATURES[4096] __attribute__((aligned(16)));
char OSDI_DISCIPLINES[4096] __attribute__((aligned(16)));
char OSDI_ATTRIBUTES[8192] __attribute__((aligned(16)));
void *osdi_log;

static void *real;
static Eval real_eval;
static double from = INFINITY;
static const char *watched;
static long points, faults;

static void voltages(void *inst, SimInfo *info) {
    char *nodes = AT(char *, OSDI_DESCRIPTORS, 16);
    uint32_t *map = &AT(uint32_t, inst, AT(uint32_t, OSDI_DESCRIPTORS, 96));
    for (uint32_t j = 0; j < AT(uint32_t, OSDI_DESCRIPTORS, 12); j++)
        fprintf(stderr, " %s=%.6g", AT(char *, nodes, 48 * j), info->prev_solve[map[j]]);
    fprintf(stderr, "\n");
}

static uint32_t traced_eval(void *handle, void *inst, void *model, SimInfo *info) {
    void **real_log = dlsym(real, "osdi_log");
    if (real_log && !*real_log) *real_log = osdi_log;
    uint32_t ret = real_eval(handle, inst, model, info);
    if (!(info->abstime >= from)) return ret;
    const char *name = AT(const char *, handle, 8);

    static double last = -1;
    if (watched && strstr(name, watched) && info->abstime != last && points < 60) {
        points++;
        last = info->abstime;
        fprintf(stderr, "trace point t=%.12e %s first iterate:", info->abstime, name);
        voltages(inst, info);
    }
    char *nodes = AT(char *, OSDI_DESCRIPTORS, 16);
    int finite = 1;
    for (uint32_t i = 0; i < AT(uint32_t, OSDI_DESCRIPTORS, 8); i++)
        for (int k = 0; k < 2; k++) {
            uint32_t off = AT(uint32_t, nodes, 48 * i + 24 + 4 * k);
            if (off != UINT32_MAX && !isfinite(AT(double, inst, off))) finite = 0;
        }
    if (!finite && faults < 3) {
        faults++;
        fprintf(stderr, "trace not finite t=%.12e %s:", info->abstime, name);
        voltages(inst, info);
    }
    return ret;
}

static void copy(void *to, const char *symbol, size_t bytes, size_t room) {
    void *from_real = dlsym(real, symbol);
    if (!from_real || bytes > room) {
        fprintf(stderr, "osdi_trace: cannot copy %s\n", symbol);
        abort();
    }
    memcpy(to, from_real, bytes);
}

__attribute__((constructor)) static void start(void) {
    real = dlopen(REAL, RTLD_NOW | RTLD_LOCAL);
    if (!real) {
        fprintf(stderr, "osdi_trace: %s\n", dlerror());
        abort();
    }
    if (getenv("OSDI_TRACE_FROM")) from = atof(getenv("OSDI_TRACE_FROM"));
    watched = getenv("OSDI_TRACE_INST");
#define NUMBER(symbol) symbol = *(uint32_t *)dlsym(real, #symbol)
    NUMBER(OSDI_VERSION_MAJOR);
    NUMBER(OSDI_VERSION_MINOR);
    NUMBER(OSDI_NUM_DESCRIPTORS);
    NUMBER(OSDI_DESCRIPTOR_SIZE);
    NUMBER(OSDI_NATURES_LEN);
    NUMBER(OSDI_DISCIPLINES_LEN);
    NUMBER(OSDI_ATTRIBUTES_LEN);
    if (OSDI_VERSION_MAJOR != 0 || OSDI_VERSION_MINOR != 4 || OSDI_NUM_DESCRIPTORS != 1) {
        fprintf(stderr, "osdi_trace: %s is not one OSDI 0.4 descriptor\n", REAL);
        abort();
    }
    copy(OSDI_DESCRIPTORS, "OSDI_DESCRIPTORS", OSDI_DESCRIPTOR_SIZE, sizeof OSDI_DESCRIPTORS);
    copy(OSDI_NATURES, "OSDI_NATURES", 32 * OSDI_NATURES_LEN, sizeof OSDI_NATURES);
    copy(OSDI_DISCIPLINES, "OSDI_DISCIPLINES", 40 * OSDI_DISCIPLINES_LEN, sizeof OSDI_DISCIPLINES);
    copy(OSDI_ATTRIBUTES, "OSDI_ATTRIBUTES", 24 * OSDI_ATTRIBUTES_LEN, sizeof OSDI_ATTRIBUTES);
    real_eval = AT(Eval, OSDI_DESCRIPTORS, 152);
    AT(Eval, OSDI_DESCRIPTORS, 152) = traced_eval;
}
