/* ---------------------------------------------------------------------------
 * test_host.c  host glue against a register port in software
 * ------------------------------------------------------------------------- */
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

void hp_host_tick(int reset, int ack, int rdata, int period_ns,
                  int *req, int *write, int *addr, int *wdata, int *state);

#define TICKS 200000L

/* The port answers three host cycles after each request edge, as two
   synchronising flops and one access do, and locks 100 cycles after an
   enable or rate write. From tick SILENT_FROM on (first argument, -1 for
   never) it answers nothing, as with a stopped reference. With "stall" as
   the second argument STATUS reports a stalled capture instead of the lock.
   Prints the tick at which the host state first reached each value. */
int main(int argc, char **argv)
{
    long silent_from = argc > 1 ? strtol(argv[1], NULL, 10) : -1;
    int stall = argc > 2 && strcmp(argv[2], "stall") == 0;
    long tick, seen[8];
    int req = 0, write = 0, addr = 0, wdata = 0, state = 0;
    int ack = 0, rdata = 0, delay = 0, last_req = 0, locked = 0, writes = 0;
    long lock_at = -1;
    int i;

    for (i = 0; i < 8; i++)
        seen[i] = -1;
    for (tick = 0; tick < TICKS; tick++) {
        int silent = silent_from >= 0 && tick >= silent_from;

        hp_host_tick(tick < 5, ack, rdata, 30, &req, &write, &addr, &wdata, &state);
        if (state >= 0 && state < 8 && seen[state] < 0)
            seen[state] = tick;
        if (lock_at >= 0 && tick >= lock_at)
            locked = 1;
        if (silent)
            continue;
        if (req != last_req)
            delay = 3;
        last_req = req;
        if (delay > 0 && --delay == 0) {
            if (req && !ack) {
                ack = 1;
                rdata = addr == 5 ? (stall ? 0x409 : locked ? 0x10 : 0) : addr == 7 ? 0x4850 : 0;
                if (write && (addr == 0 || addr == 1)) {
                    writes++;
                    locked = 0;
                    lock_at = tick + 100;
                }
            } else if (!req && ack) {
                ack = 0;
            }
        }
    }
    printf("writes %d", writes);
    for (i = 0; i < 6; i++)
        printf(" state%d %ld", i, seen[i]);
    printf("\n");
    return 0;
}
