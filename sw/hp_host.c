/* ---------------------------------------------------------------------------
 * hp_host.c  simulated host: bring-up code behind a DPI-C clock tick
 * ------------------------------------------------------------------------- */
#define _GNU_SOURCE
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <ucontext.h>
#include "hp_bringup.h"

/* host clock cycles a handshake edge may take before the port counts as silent */
#define HOST_LIMIT   100
#define STACK_BYTES  (256 * 1024)

enum host_state { HOST_RUNNING = 0, HOST_OK, HOST_ABSENT, HOST_CAL_FAILED, HOST_NO_LOCK, HOST_BAD };

static struct {
    int           ack;
    unsigned      rdata;
    int           req;
    int           write;
    unsigned      addr;
    unsigned      wdata;
    int           state;
    unsigned long ticks;
    unsigned      period_ns;
    int           started;
    int           finished;
} pins;

static ucontext_t  sim_context;
static ucontext_t  host_context;
static char       *host_stack;

/* ---------------------------------------------------------------------------
 * port
 * ------------------------------------------------------------------------- */

static void yield(void)
{
    swapcontext(&host_context, &sim_context);
}

static double now_us(void)
{
    return pins.ticks * (double)pins.period_ns * 1e-3;
}

static int handshake(unsigned address, int write, unsigned value, unsigned *data)
{
    int count;

    pins.addr  = address;
    pins.write = write;
    pins.wdata = value;
    pins.req   = 1;
    for (count = 0; ; count++) {
        if (count == HOST_LIMIT) {
            pins.req = 0;
            return -1;
        }
        yield();
        if (pins.ack)
            break;
    }
    if (data)
        *data = pins.rdata;
    pins.req = 0;
    for (count = 0; ; count++) {
        if (count == HOST_LIMIT)
            return -1;
        yield();
        if (!pins.ack)
            break;
    }
    return 0;
}

static int port_write(void *context, unsigned address, unsigned value)
{
    (void)context;
    return handshake(address, 1, value, NULL);
}

static int port_read(void *context, unsigned address, unsigned *value)
{
    (void)context;
    return handshake(address, 0, 0, value);
}

static void port_wait(void *context, unsigned long nanoseconds)
{
    unsigned long cycles = (nanoseconds + pins.period_ns - 1) / pins.period_ns;

    (void)context;
    while (cycles--)
        yield();
}

/* ---------------------------------------------------------------------------
 * programs
 * ------------------------------------------------------------------------- */

static int host_state(int result)
{
    switch (result) {
    case HP_OK:         return HOST_OK;
    case HP_NO_ANSWER:  return HOST_ABSENT;
    case HP_CAL_FAILED: return HOST_CAL_FAILED;
    case HP_NO_CAPTURE: return HOST_CAL_FAILED;
    case HP_NO_LOCK:    return HOST_NO_LOCK;
    default:            return HOST_BAD;
    }
}

static void report(const char *what, int result)
{
    printf("hp_host %.3f us: %s: %s\n", now_us(), what, hp_result_name(result));
    fflush(stdout);
}

/* The detector codes, read once the loop has locked */
static void report_trim(const struct hp_port *port)
{
    struct hp_trim trim;
    int result = hp_read_trim(port, &trim);

    if (result == HP_NO_ANSWER) {
        report("trim", result);
        return;
    }
    printf("hp_host %.3f us: trim: EARLY %u%s, POL %u%s: %s\n", now_us(), trim.early,
           trim.early_rail ? " (rail)" : "", trim.pol, trim.pol_rail ? " (rail)" : "",
           hp_result_name(result));
    fflush(stdout);
}

/* HP_HOST selects the program: "bringup" (the default) or
   "preset RATIO BAND FINE". Either keeps watching the loop afterwards, so a
   reference that stops later is reported too. */
static void host_main(void)
{
    const struct hp_port port = { port_write, port_read, port_wait, NULL };
    const char *program = getenv("HP_HOST");
    unsigned ratio, band, fine;
    int result;

    if (program && sscanf(program, "preset %u %u %u", &ratio, &band, &fine) == 3) {
        result = hp_start_preset(&port, ratio, band, fine);
        report("preset capture", result);
    } else {
        result = hp_bringup(&port);
        report("bring-up", result);
    }
    pins.state = host_state(result);
    if (result == HP_OK)
        report_trim(&port);

    while (result == HP_OK || result == HP_NO_LOCK) {
        port.wait(port.context, HP_POLL_NS);
        result = hp_check(&port);
        if (result == HP_NO_ANSWER || result == HP_CAL_FAILED || result == HP_NO_CAPTURE) {
            report("watch", result);
            pins.state = host_state(result);
        }
    }
    pins.finished = 1;
    yield();
}

/* ---------------------------------------------------------------------------
 * DPI-C entry, called on every rising host clock edge
 * ------------------------------------------------------------------------- */

void hp_host_tick(int reset, int ack, int rdata, int period_ns,
                  int *req, int *write, int *addr, int *wdata, int *state)
{
    pins.ack       = ack;
    pins.rdata     = (unsigned)rdata & 0xffffu;
    pins.period_ns = period_ns > 0 ? (unsigned)period_ns : 1u;

    if (!reset) {
        pins.ticks++;
        if (!pins.started) {
            host_stack = malloc(STACK_BYTES);
            if (!host_stack) {
                fprintf(stderr, "hp_host: no memory for the host stack\n");
                exit(1);
            }
            getcontext(&host_context);
            host_context.uc_stack.ss_sp   = host_stack;
            host_context.uc_stack.ss_size = STACK_BYTES;
            host_context.uc_link          = &sim_context;
            makecontext(&host_context, host_main, 0);
            pins.started = 1;
        }
        if (!pins.finished)
            swapcontext(&sim_context, &host_context);
    }
    *req   = pins.req;
    *write = pins.write;
    *addr  = (int)pins.addr;
    *wdata = (int)pins.wdata;
    *state = pins.state;
}
