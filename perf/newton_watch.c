/* Newton watch: an LD_PRELOAD library for ngspice that reports, for each transient time point attempted,
 * how many compiled (OSDI) device evaluations saw a terminal or internal node outside +-WATCH_VOLTS or
 * not finite. The kit's PSP model has no voltage limiting, so such iterates are the precursors of the
 * solver's NaN stalls (design notes, Simulation time). It changes no number the simulator computes. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* OSDI 0.3 descriptor fields used here (byte offsets) and the simulator's info block */
#define DESC_NUM_NODES 8
#define DESC_NODE_MAPPING 96
#define INFO_ABSTIME 32
#define INFO_PREV_SOLVE 40

typedef uint32_t (*eval_fn)(void *, void *, const void *, const void *);

#define MAX_LIBS 8
static struct { char *desc; eval_fn eval; } libs[MAX_LIBS];
static int nlibs;
static FILE *out;
static double limit = 5.0, last_time = -1.0;
static long wild_evals, nan_evals, attempts;

static void flush_time(void) {
    if (last_time >= 0 && (wild_evals || nan_evals))
        fprintf(out, "%.12e %ld %ld\n", last_time, wild_evals, nan_evals);
    wild_evals = nan_evals = 0;
}

static uint32_t watch(int k, void *handle, void *inst, const void *model, const void *info) {
    double t = *(const double *)((const char *)info + INFO_ABSTIME);
    if (t > 0) {
        if (t != last_time) {
            flush_time();
            last_time = t;
            attempts++;
        }
        uint32_t n = *(uint32_t *)(libs[k].desc + DESC_NUM_NODES);
        uint32_t *map = (uint32_t *)((char *)inst + *(uint32_t *)(libs[k].desc + DESC_NODE_MAPPING));
        const double *solution = *(double *const *)((const char *)info + INFO_PREV_SOLVE);
        int wild = 0, bad = 0;
        for (uint32_t i = 0; i < n; i++) {
            double v = solution[map[i]];
            if (isnan(v)) bad = 1;
            else if (fabs(v) > limit) wild = 1;
        }
        nan_evals += bad;
        wild_evals += wild && !bad;
    }
    return libs[k].eval(handle, inst, model, info);
}

#define WRAP(k) static uint32_t watch##k(void *h, void *i, const void *m, const void *s) { return watch(k, h, i, m, s); }
WRAP(0) WRAP(1) WRAP(2) WRAP(3) WRAP(4) WRAP(5) WRAP(6) WRAP(7)
static const eval_fn wrappers[MAX_LIBS] = {watch0, watch1, watch2, watch3, watch4, watch5, watch6, watch7};

static void finish(void) {
    flush_time();
    if (out) fprintf(out, "# attempts %ld\n", attempts), fclose(out);
}

void *dlopen(const char *path, int flags) {
    static void *(*real)(const char *, int);
    if (!real) real = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
    void *lib = real(path, flags);
    const char *dot = path ? strrchr(path, '.') : NULL;
    if (!lib || !dot || strcmp(dot, ".osdi") || nlibs == MAX_LIBS) return lib;
    char *desc = dlsym(lib, "OSDI_DESCRIPTORS");
    uint32_t *size = dlsym(lib, "OSDI_DESCRIPTOR_SIZE");
    void *eval = dlsym(lib, "eval_0");
    if (!desc || !size || !eval) return lib;
    for (uint32_t off = 0; off + sizeof(void *) <= *size; off += sizeof(void *)) {
        if (*(void **)(desc + off) != eval) continue;
        long page = sysconf(_SC_PAGESIZE);
        char *start = (char *)((uintptr_t)(desc + off) & ~(uintptr_t)(page - 1));
        if (mprotect(start, 2 * page, PROT_READ | PROT_WRITE)) return lib;
        if (!out) {
            const char *name = getenv("NEWTON_WATCH_LOG");
            if (getenv("NEWTON_WATCH_VOLTS")) limit = atof(getenv("NEWTON_WATCH_VOLTS"));
            out = fopen(name ? name : "newton_watch.txt", "w");
            if (!out) return lib;
            fprintf(out, "# time, evaluations with a node beyond +-%g V, with a NaN node\n", limit);
            atexit(finish);
        }
        libs[nlibs].desc = desc;
        libs[nlibs].eval = (eval_fn)eval;
        *(void **)(desc + off) = (void *)wrappers[nlibs++];
        break;
    }
    return lib;
}
