#include <stdint.h>
#include <stdlib.h>
#include <vpi_user.h>

static uint64_t state;
static int filled;

static uint32_t next_word(void)
{
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (uint32_t)(state >> 16);
}

static void fill(vpiHandle variable)
{
    int size = vpi_get(vpiSize, variable);
    int words = (size + 31) / 32;
    s_vpi_vecval *vector = calloc(words, sizeof *vector);
    s_vpi_value value;

    for (int i = 0; i < words; i++) vector[i].aval = next_word();
    value.format = vpiVectorVal;
    value.value.vector = vector;
    vpi_put_value(variable, &value, NULL, vpiNoDelay);
    free(vector);
    filled++;
}

static void walk(vpiHandle scope)
{
    static const int kinds[] = {vpiReg, vpiIntegerVar};
    vpiHandle iterator;
    vpiHandle item;

    for (unsigned k = 0; k < sizeof kinds / sizeof kinds[0]; k++) {
        iterator = vpi_iterate(kinds[k], scope);
        while (iterator && (item = vpi_scan(iterator))) fill(item);
    }
    iterator = vpi_iterate(vpiInternalScope, scope);
    while (iterator && (item = vpi_scan(iterator))) walk(item);
}

/* $sislok_randomise(scope, seed) returns the number of variables filled */
static PLI_INT32 randomise(PLI_BYTE8 *unused)
{
    vpiHandle call = vpi_handle(vpiSysTfCall, NULL);
    vpiHandle arguments = vpi_iterate(vpiArgument, call);
    vpiHandle scope = vpi_scan(arguments);
    vpiHandle seed = vpi_scan(arguments);
    s_vpi_value value;

    vpi_free_object(arguments);
    value.format = vpiIntVal;
    vpi_get_value(seed, &value);
    state = 0x9e3779b97f4a7c15ull ^ (uint64_t)(uint32_t)value.value.integer;
    filled = 0;
    walk(scope);
    value.value.integer = filled;
    vpi_put_value(call, &value, NULL, vpiNoDelay);
    (void)unused;
    return 0;
}

static void register_randomise(void)
{
    s_vpi_systf_data task = {0};

    task.type = vpiSysFunc;
    task.sysfunctype = vpiIntFunc;
    task.tfname = "$sislok_randomise";
    task.calltf = randomise;
    vpi_register_systf(&task);
}

void (*vlog_startup_routines[])(void) = {register_randomise, 0};
