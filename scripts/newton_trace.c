/*
 * Newton trace: a diagnostic wrapper around the kit's PSP103 OSDI library.
 *
 * ngspice loads this library in place of psp103.osdi (an `osdi` line in .spiceinit). It
 * forwards every call to the kit's library and, from a given simulation time on, writes one
 * record for each Newton iteration of the whole circuit: the time of the step being tried and
 * the solution vector that the iteration starts from. scripts/newton_trace.py reads the records.
 * It changes no result: the same deck gives the same time points and the same stop with and
 * without it. Used for the stops described in doc/simulation_time.md, never in sign-off runs.
 *
 * Build: gcc -O2 -shared -fPIC -o build/newton_trace.osdi scripts/newton_trace.c -ldl
 * Environment: TRACE_OSDI   the kit's psp103.osdi
 *              TRACE_FROM   simulation time in seconds from which iterations are written
 *              TRACE_SIZE   length of ngspice's solution vector (unknowns + 1)
 *              TRACE_OUT    file for the records (time, then TRACE_SIZE doubles each)
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/* OSDI 0.4 structures, as far as this wrapper needs them */
typedef struct {
    char **names;
    double *vals;
    char **names_str;
    char **vals_str;
} SimParas;

typedef struct {
    SimParas paras;
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimInfo;

typedef uint32_t (*EvalFn)(void *handle, void *inst, void *model, SimInfo *info);

typedef struct {
    char *name;
    uint32_t num_nodes, num_terminals;
    void *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params, num_instance_params, num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset, jacobian_ptr_resist_offset, num_states, state_idx_off;
    uint32_t bound_step_offset, instance_size, model_size;
    void *access, *setup_model, *setup_instance;
    EvalFn eval;
} DescriptorHead;

/* the symbols ngspice reads, filled from the kit's library when this one is loaded */
uint32_t OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR, OSDI_NUM_DESCRIPTORS, OSDI_DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN, OSDI_DISCIPLINES_LEN, OSDI_ATTRIBUTES_LEN;
char OSDI_DESCRIPTORS[1024] __attribute__((aligned(16)));
char OSDI_NATURES[4096] __attribute__((aligned(16)));
char OSDI_DISCIPLINES[4096] __attribute__((aligned(16)));
char OSDI_ATTRIBUTES[8192] __attribute__((aligned(16)));
void *osdi_log;

static EvalFn kit_eval;
static void **kit_log;
static void *first_instance;
static double from;
static int size;
static FILE *out;

static uint32_t traced_eval(void *handle, void *inst, void *model, SimInfo *info)
{
    if (*kit_log != osdi_log)
        *kit_log = osdi_log;                  /* ngspice sets our logger, the kit's code calls its own */
    if (!first_instance)
        first_instance = inst;
    if (inst == first_instance && info->abstime >= from) {
        /* the first device of a new Newton iteration: record where the iteration starts */
        fwrite(&info->abstime, sizeof(double), 1, out);
        fwrite(info->prev_solve, sizeof(double), size, out);
    }
    return kit_eval(handle, inst, model, info);
}

static void *need(void *lib, const char *name)
{
    void *p = dlsym(lib, name);
    if (!p) {
        fprintf(stderr, "newton_trace: the kit's library has no %s\n", name);
        exit(1);
    }
    return p;
}

__attribute__((constructor)) static void load(void)
{
    const char *path = getenv("TRACE_OSDI"), *start = getenv("TRACE_FROM");
    const char *length = getenv("TRACE_SIZE"), *file = getenv("TRACE_OUT");
    if (!path || !start || !length || !file) {
        fprintf(stderr, "newton_trace: set TRACE_OSDI, TRACE_FROM, TRACE_SIZE and TRACE_OUT\n");
        exit(1);
    }
    void *kit = dlopen(path, RTLD_NOW | RTLD_LOCAL);
    if (!kit) {
        fprintf(stderr, "newton_trace: %s\n", dlerror());
        exit(1);
    }
    OSDI_VERSION_MAJOR = *(uint32_t *)need(kit, "OSDI_VERSION_MAJOR");
    OSDI_VERSION_MINOR = *(uint32_t *)need(kit, "OSDI_VERSION_MINOR");
    OSDI_NUM_DESCRIPTORS = *(uint32_t *)need(kit, "OSDI_NUM_DESCRIPTORS");
    OSDI_DESCRIPTOR_SIZE = *(uint32_t *)need(kit, "OSDI_DESCRIPTOR_SIZE");
    OSDI_NATURES_LEN = *(uint32_t *)need(kit, "OSDI_NATURES_LEN");
    OSDI_DISCIPLINES_LEN = *(uint32_t *)need(kit, "OSDI_DISCIPLINES_LEN");
    OSDI_ATTRIBUTES_LEN = *(uint32_t *)need(kit, "OSDI_ATTRIBUTES_LEN");
    if (OSDI_VERSION_MAJOR != 0 || OSDI_VERSION_MINOR != 4 || OSDI_NUM_DESCRIPTORS != 1 ||
        OSDI_DESCRIPTOR_SIZE > sizeof OSDI_DESCRIPTORS || 32 * OSDI_NATURES_LEN > sizeof OSDI_NATURES ||
        40 * OSDI_DISCIPLINES_LEN > sizeof OSDI_DISCIPLINES || 24 * OSDI_ATTRIBUTES_LEN > sizeof OSDI_ATTRIBUTES) {
        fprintf(stderr, "newton_trace: %s is not the OSDI 0.4 single-model library it was written for\n", path);
        exit(1);
    }
    memcpy(OSDI_DESCRIPTORS, need(kit, "OSDI_DESCRIPTORS"), OSDI_DESCRIPTOR_SIZE);
    memcpy(OSDI_NATURES, need(kit, "OSDI_NATURES"), 32 * OSDI_NATURES_LEN);
    memcpy(OSDI_DISCIPLINES, need(kit, "OSDI_DISCIPLINES"), 40 * OSDI_DISCIPLINES_LEN);
    memcpy(OSDI_ATTRIBUTES, need(kit, "OSDI_ATTRIBUTES"), 24 * OSDI_ATTRIBUTES_LEN);
    kit_log = need(kit, "osdi_log");
    DescriptorHead *descriptor = (DescriptorHead *)OSDI_DESCRIPTORS;
    kit_eval = descriptor->eval;
    descriptor->eval = traced_eval;
    from = atof(start);
    size = atoi(length);
    out = fopen(file, "wb");
    if (!out || size < 2) {
        fprintf(stderr, "newton_trace: cannot write %s or bad TRACE_SIZE\n", file);
        exit(1);
    }
}
