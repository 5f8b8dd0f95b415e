/*
 * Newton-limiting wrapper around the kit's compiled PSP103 (OSDI).
 *
 * For the stand-in runs outside sign-off only (make limited); no signoff run loads it.
 *
 * The kit's PSP103 has no $limit, and ngspice 45 hands it the last Newton iterate unchecked
 * (design notes, Simulation stops). At a latch flip a stack node can overshoot to tens of volts,
 * and a few iterations later the model returns NaN, after which the run never recovers.
 *
 * This library loads the kit's psp103.osdi (path in WILTHERM_PSP103_OSDI), exports a copy of its
 * descriptors and replaces three entry points of each:
 *   eval, load_spice_rhs_dc, load_spice_rhs_tran
 * While any node voltage of an instance (terminal or internal; branch currents are left alone)
 * lies more than LIMIT_V from the instance's bulk (or is not a number), each of those calls sees
 * the node clamped to bulk +/- LIMIT_V, so that the model is evaluated and linearised at the
 * clamped point, as SPICE's own device limiting does. eval then
 * also reports EVAL_RET_FLAG_LIM, so ngspice counts the iterate as not converged. An iterate that
 * needs no clamp is passed through untouched, so every accepted time point is the kit model's own.
 *
 * The clamp writes into ngspice's solution vector for the length of one call and restores it;
 * ngspice must run its device loads on one thread (OMP_NUM_THREADS=1, set num_threads=1).
 *
 * WILTHERM_LIMIT_OBSERVE reports the iterates that would be clamped and clamps none;
 * WILTHERM_LIMIT_TRACE=N prints the first N clamped evaluations with their instance and node;
 * WILTHERM_LIMIT_LIST prints each descriptor's nodes when the library loads.
 *
 * The structures below are the leading fields of the OSDI 0.4 descriptor, in the order of the
 * OSDI specification; the wrapper checks the kit's version and descriptor size before use.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <strings.h>

/* A node further than this from bulk is clamped. A point beyond the clamp is never accepted, so
 * the limit must stand clear of every voltage that the model accepts: the first circuit's leaker
 * stack had accepted points 13.8 V below ground (design notes, 'Leaker stack'), and with a 2.5 V
 * limit the quick conversion stopped there. 5 V is about four times the 1.32 V of the fast
 * corner, and well below the tens of volts of the runaways. */
#define LIMIT_V 5.0

#define EVAL_RET_FLAG_LIM 1u
#define MAX_DESCRIPTORS 8
#define MAX_NODES 32
#define DESCRIPTOR_BYTES 4096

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

typedef struct {
    char *name;
    char *units;
    char *residual_units;
    uint32_t resist_residual_off;
    uint32_t react_residual_off;
    uint32_t resist_limit_rhs_off;
    uint32_t react_limit_rhs_off;
    bool is_flow;
} Node;

typedef uint32_t (*eval_fn)(void *handle, void *inst, void *model, SimInfo *info);
typedef void (*rhs_dc_fn)(void *inst, void *model, double *dst, double *prev_solve);
typedef void (*rhs_tran_fn)(void *inst, void *model, double *dst, double *prev_solve,
                            double alpha);

/* Leading fields of an OSDI 0.4 descriptor, up to the last entry point that is replaced. */
typedef struct {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    Node *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
    uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states;
    uint32_t state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size;
    uint32_t model_size;
    void *access;
    void *setup_model;
    void *setup_instance;
    eval_fn eval;
    void *load_noise;
    void *load_residual_resist;
    void *load_residual_react;
    void *load_limit_rhs_resist;
    void *load_limit_rhs_react;
    rhs_dc_fn load_spice_rhs_dc;
    rhs_tran_fn load_spice_rhs_tran;
} DescriptorHead;

/* EXPORTS READ BY NGSPICE */
uint32_t OSDI_VERSION_MAJOR;
uint32_t OSDI_VERSION_MINOR;
uint32_t OSDI_NUM_DESCRIPTORS;
uint32_t OSDI_DESCRIPTOR_SIZE;
_Alignas(16) unsigned char OSDI_DESCRIPTORS[MAX_DESCRIPTORS * DESCRIPTOR_BYTES];
_Alignas(16) unsigned char OSDI_NATURES[DESCRIPTOR_BYTES];
uint32_t OSDI_NATURES_LEN;
_Alignas(16) unsigned char OSDI_DISCIPLINES[DESCRIPTOR_BYTES];
uint32_t OSDI_DISCIPLINES_LEN;
_Alignas(16) unsigned char OSDI_ATTRIBUTES[DESCRIPTOR_BYTES];
uint32_t OSDI_ATTRIBUTES_LEN;
void *osdi_log;

/* THE KIT'S LIBRARY */
static void **kit_log;
static DescriptorHead kit[MAX_DESCRIPTORS];
static uint32_t bulk_node[MAX_DESCRIPTORS];
static unsigned long clamped_evals, total_evals;
static long trace_left = -1;
static bool observe_only;

/* ngspice's handle for an instance: a kind and the instance's name */
typedef struct {
    uint32_t kind;
    const char *name;
} Handle;

static void fail(const char *what)
{
    fprintf(stderr, "psp103_limit: %s\n", what);
    exit(1);
}

static const void *symbol(void *lib, const char *name)
{
    const void *sym = dlsym(lib, name);
    if (!sym) {
        fprintf(stderr, "psp103_limit: the kit's library has no %s\n", name);
        exit(1);
    }
    return sym;
}

/* Copies one table of the kit's library (NAME and NAME_LEN) into this library's export. */
static void copy_table(void *lib, const char *name, unsigned char *dst, uint32_t *len,
                       size_t entry_bytes)
{
    char len_name[64];
    snprintf(len_name, sizeof len_name, "%s_LEN", name);
    const void *src = dlsym(lib, name);
    const void *n = dlsym(lib, len_name);
    if (!src || !n) {
        *len = 0;
        return;
    }
    *len = *(const uint32_t *)n;
    if ((size_t)*len * entry_bytes > DESCRIPTOR_BYTES)
        fail("a table of the kit's library is larger than this wrapper's copy");
    memcpy(dst, src, (size_t)*len * entry_bytes);
}

/* CLAMP
 * Saves and clamps the nodes of one instance that lie beyond LIMIT_V of its bulk; returns how
 * many it changed. saved[] and where[] hold what restore() puts back. */
static int clamp(uint32_t d, void *inst, double *solve, double *saved, uint32_t *where)
{
    const DescriptorHead *h = &kit[d];
    const uint32_t *map = (const uint32_t *)((char *)inst + h->node_mapping_offset);
    double vb = solve[map[bulk_node[d]]];
    if (!isfinite(vb))
        return 0;
    int n = 0;
    for (uint32_t i = 0; i < h->num_nodes && i < MAX_NODES; i++) {
        uint32_t k = map[i];
        if (k == 0 || i == bulk_node[d] || h->nodes[i].is_flow)
            continue;
        bool seen = false;
        for (int j = 0; j < n; j++)
            seen = seen || where[j] == k;
        if (seen)
            continue;
        double v = solve[k];
        double lo = vb - LIMIT_V, hi = vb + LIMIT_V;
        if (isfinite(v) && v >= lo && v <= hi)
            continue;
        saved[n] = v;
        where[n] = k;
        n++;
        solve[k] = isfinite(v) ? (v > hi ? hi : lo) : vb;
    }
    return n;
}

static void restore(double *solve, const double *saved, const uint32_t *where, int n)
{
    for (int j = n - 1; j >= 0; j--)
        solve[where[j]] = saved[j];
}

/* WRAPPED ENTRY POINTS, one set for each descriptor index */
static uint32_t eval_at(uint32_t d, void *handle, void *inst, void *model, SimInfo *info)
{
    double saved[MAX_NODES];
    uint32_t where[MAX_NODES];
    *kit_log = osdi_log;
    total_evals++;
    int n = clamp(d, inst, info->prev_solve, saved, where);
    if (n && trace_left > 0) {
        trace_left--;
        for (int j = 0; j < n; j++)
            fprintf(stderr, "psp103_limit: t=%.9g %s node %u at %.6g %s %.6g\n", info->abstime,
                    ((Handle *)handle)->name, where[j], saved[j],
                    observe_only ? "would be clamped to" : "clamped to",
                    info->prev_solve[where[j]]);
    }
    if (n && observe_only)
        restore(info->prev_solve, saved, where, n);
    uint32_t flags = kit[d].eval(handle, inst, model, info);
    if (n) {
        clamped_evals++;
        if (!observe_only) {
            restore(info->prev_solve, saved, where, n);
            flags |= EVAL_RET_FLAG_LIM;
        }
    }
    return flags;
}

static void rhs_dc_at(uint32_t d, void *inst, void *model, double *dst, double *solve)
{
    double saved[MAX_NODES];
    uint32_t where[MAX_NODES];
    int n = observe_only ? 0 : clamp(d, inst, solve, saved, where);
    kit[d].load_spice_rhs_dc(inst, model, dst, solve);
    restore(solve, saved, where, n);
}

static void rhs_tran_at(uint32_t d, void *inst, void *model, double *dst, double *solve,
                        double alpha)
{
    double saved[MAX_NODES];
    uint32_t where[MAX_NODES];
    int n = observe_only ? 0 : clamp(d, inst, solve, saved, where);
    kit[d].load_spice_rhs_tran(inst, model, dst, solve, alpha);
    restore(solve, saved, where, n);
}

#define ENTRY_POINTS(D)                                                                        \
    static uint32_t eval_##D(void *handle, void *inst, void *model, SimInfo *info)             \
    {                                                                                          \
        return eval_at(D, handle, inst, model, info);                                          \
    }                                                                                          \
    static void rhs_dc_##D(void *inst, void *model, double *dst, double *solve)                \
    {                                                                                          \
        rhs_dc_at(D, inst, model, dst, solve);                                                 \
    }                                                                                          \
    static void rhs_tran_##D(void *inst, void *model, double *dst, double *solve, double a)    \
    {                                                                                          \
        rhs_tran_at(D, inst, model, dst, solve, a);                                            \
    }
ENTRY_POINTS(0)
ENTRY_POINTS(1)
ENTRY_POINTS(2)
ENTRY_POINTS(3)
ENTRY_POINTS(4)
ENTRY_POINTS(5)
ENTRY_POINTS(6)
ENTRY_POINTS(7)

static const eval_fn evals[MAX_DESCRIPTORS] = {eval_0, eval_1, eval_2, eval_3,
                                               eval_4, eval_5, eval_6, eval_7};
static const rhs_dc_fn rhs_dcs[MAX_DESCRIPTORS] = {rhs_dc_0, rhs_dc_1, rhs_dc_2, rhs_dc_3,
                                                   rhs_dc_4, rhs_dc_5, rhs_dc_6, rhs_dc_7};
static const rhs_tran_fn rhs_trans[MAX_DESCRIPTORS] = {rhs_tran_0, rhs_tran_1, rhs_tran_2,
                                                       rhs_tran_3, rhs_tran_4, rhs_tran_5,
                                                       rhs_tran_6, rhs_tran_7};

/* LOADING */
__attribute__((constructor)) static void load_kit(void)
{
    const char *path = getenv("WILTHERM_PSP103_OSDI");
    if (!path || !*path)
        fail("WILTHERM_PSP103_OSDI does not name the kit's psp103.osdi");
    void *lib = dlopen(path, RTLD_NOW | RTLD_LOCAL);
    if (!lib) {
        fprintf(stderr, "psp103_limit: %s\n", dlerror());
        exit(1);
    }
    OSDI_VERSION_MAJOR = *(const uint32_t *)symbol(lib, "OSDI_VERSION_MAJOR");
    OSDI_VERSION_MINOR = *(const uint32_t *)symbol(lib, "OSDI_VERSION_MINOR");
    OSDI_NUM_DESCRIPTORS = *(const uint32_t *)symbol(lib, "OSDI_NUM_DESCRIPTORS");
    OSDI_DESCRIPTOR_SIZE = *(const uint32_t *)symbol(lib, "OSDI_DESCRIPTOR_SIZE");
    if (OSDI_VERSION_MAJOR != 0 || OSDI_VERSION_MINOR != 4)
        fail("the kit's library is not OSDI 0.4");
    if (OSDI_NUM_DESCRIPTORS > MAX_DESCRIPTORS || OSDI_DESCRIPTOR_SIZE > DESCRIPTOR_BYTES ||
        OSDI_DESCRIPTOR_SIZE < sizeof(DescriptorHead))
        fail("the kit's descriptors do not fit this wrapper");
    memcpy(OSDI_DESCRIPTORS, symbol(lib, "OSDI_DESCRIPTORS"),
           (size_t)OSDI_NUM_DESCRIPTORS * OSDI_DESCRIPTOR_SIZE);
    /* natures: a pointer and five 32-bit fields; disciplines: a pointer and seven; attributes:
     * a pointer, a 32-bit type and an 8-byte value */
    copy_table(lib, "OSDI_NATURES", OSDI_NATURES, &OSDI_NATURES_LEN, 32);
    copy_table(lib, "OSDI_DISCIPLINES", OSDI_DISCIPLINES, &OSDI_DISCIPLINES_LEN, 40);
    copy_table(lib, "OSDI_ATTRIBUTES", OSDI_ATTRIBUTES, &OSDI_ATTRIBUTES_LEN, 24);
    kit_log = (void **)symbol(lib, "osdi_log");
    observe_only = getenv("WILTHERM_LIMIT_OBSERVE") != NULL;
    if (getenv("WILTHERM_LIMIT_TRACE"))
        trace_left = atol(getenv("WILTHERM_LIMIT_TRACE"));

    for (uint32_t d = 0; d < OSDI_NUM_DESCRIPTORS; d++) {
        DescriptorHead *h = (DescriptorHead *)(OSDI_DESCRIPTORS + (size_t)d * OSDI_DESCRIPTOR_SIZE);
        kit[d] = *h;
        if (h->num_nodes > MAX_NODES)
            fail("a descriptor has more nodes than this wrapper clamps");
        bulk_node[d] = UINT32_MAX;
        for (uint32_t i = 0; i < h->num_terminals; i++)
            if (!strcasecmp(h->nodes[i].name, "b"))
                bulk_node[d] = i;
        if (bulk_node[d] == UINT32_MAX)
            fail("a descriptor has no terminal named b");
        h->eval = evals[d];
        h->load_spice_rhs_dc = rhs_dcs[d];
        h->load_spice_rhs_tran = rhs_trans[d];
        if (getenv("WILTHERM_LIMIT_LIST")) {
            fprintf(stderr, "psp103_limit: %s, %u nodes:", h->name, h->num_nodes);
            for (uint32_t i = 0; i < h->num_nodes; i++)
                fprintf(stderr, " %s%s%s", h->nodes[i].name, i < h->num_terminals ? "*" : "",
                        h->nodes[i].is_flow ? "(flow)" : "");
            fprintf(stderr, "\n");
        }
    }
}

__attribute__((destructor)) static void report(void)
{
    fprintf(stderr, "psp103_limit: %lu of %lu evaluations clamped\n", clamped_evals, total_evals);
}
