/* ---------------------------------------------------------------------------
 * test_bringup.c  bring-up code against a register file in software
 * ------------------------------------------------------------------------- */
#include <stdio.h>
#include <string.h>
#include "hp_bringup.h"

struct fake {
    int           silent;        /* no access answers */
    int           never_lock;
    int           stale;         /* the lock flag never drops on a rate change */
    unsigned      fail;
    unsigned      refused;
    int           stalled;
    unsigned      ratio;
    int           locked;
    int           polls;         /* STATUS reads until the flag changes */
    unsigned      trim;          /* TRIM word */
    unsigned long waited;
    unsigned      writes[16][2];
    int           write_count;
    int           accesses;
};

static int fake_write(void *context, unsigned address, unsigned value)
{
    struct fake *fake = context;

    fake->accesses++;
    if (fake->silent)
        return -1;
    if (fake->write_count < 16) {
        fake->writes[fake->write_count][0] = address;
        fake->writes[fake->write_count][1] = value;
    }
    fake->write_count++;
    if (address == HP_REG_RATIO) {
        fake->ratio = value;
        if (!fake->stale)
            fake->locked = 0;
        fake->polls = 3;
    }
    if (address == HP_REG_CTRL && (value & HP_CTRL_EN))
        fake->polls = 5;
    return 0;
}

static int fake_read(void *context, unsigned address, unsigned *value)
{
    struct fake *fake = context;

    fake->accesses++;
    if (fake->silent)
        return -1;
    *value = 0;
    if (address == HP_REG_ID)
        *value = 0x4850u;
    if (address == HP_REG_TRIM)
        *value = fake->trim;
    if (address == HP_REG_STATUS) {
        if (fake->polls > 0 && --fake->polls == 0 && !fake->never_lock)
            fake->locked = 1;
        *value = (fake->locked ? HP_STATUS_LOCKED : 0u) | (fake->fail << HP_STATUS_FAIL_SHIFT) | fake->refused
                 | (fake->stalled ? HP_STATUS_STALLED : 0u);
    }
    return 0;
}

static void fake_wait(void *context, unsigned long nanoseconds)
{
    struct fake *fake = context;

    fake->waited += nanoseconds;
}

static int passed;
static int failed;

static void expect(const char *name, long got, long wanted)
{
    if (got == wanted) {
        passed++;
    } else {
        failed++;
        printf("FAIL %s: got %ld, wanted %ld\n", name, got, wanted);
    }
}

static struct hp_port port_of(struct fake *fake)
{
    struct hp_port port = { fake_write, fake_read, fake_wait, NULL };

    memset(fake, 0, sizeof *fake);
    port.context = fake;
    return port;
}

int main(void)
{
    struct fake fake;
    struct hp_port port;

    /* whole sequence */
    port = port_of(&fake);
    expect("bring-up result", hp_bringup(&port), HP_OK);
    expect("bring-up writes", fake.write_count, 4);
    expect("first write is RATIO", fake.writes[0][0], HP_REG_RATIO);
    expect("first ratio", fake.writes[0][1], 16);
    expect("then CTRL", fake.writes[1][0], HP_REG_CTRL);
    expect("CTRL value", fake.writes[1][1], HP_CTRL_EN);
    expect("second ratio", fake.writes[2][1], 8);
    expect("third ratio", fake.writes[3][1], 16);
    expect("ends at 800 MHz", fake.ratio, 16);

    /* silent port: the first access fails and nothing more is tried */
    port = port_of(&fake);
    fake.silent = 1;
    expect("silent result", hp_bringup(&port), HP_NO_ANSWER);
    expect("silent accesses", fake.accesses, 1);
    port = port_of(&fake);
    fake.silent = 1;
    expect("silent check", hp_check(&port), HP_NO_ANSWER);

    /* no lock: bounded wait */
    port = port_of(&fake);
    fake.never_lock = 1;
    expect("no lock result", hp_start(&port, 16), HP_NO_LOCK);
    expect("no lock waited", (long)fake.waited, (long)HP_LOCK_LIMIT_NS);

    /* a stale flag is not taken for a relock */
    port = port_of(&fake);
    expect("stale start", hp_start(&port, 16), HP_OK);
    fake.stale = 1;
    fake.waited = 0;
    expect("stale relock", hp_set_ratio(&port, 8), HP_NO_LOCK);
    expect("stale waited", (long)fake.waited, (long)HP_DROP_LIMIT_NS);

    /* fail code and refused write */
    port = port_of(&fake);
    fake.fail = 2;
    expect("fail code", hp_start(&port, 16), HP_CAL_FAILED);
    port = port_of(&fake);
    fake.refused = HP_STATUS_REFUSED;
    expect("refused", hp_start(&port, 16), HP_BAD_RATIO);

    /* a stalled capture, on start and while watching */
    port = port_of(&fake);
    fake.stalled = 1;
    expect("stall on start", hp_start_preset(&port, 16, 3, 300), HP_NO_CAPTURE);
    expect("stall on check", hp_check(&port), HP_NO_CAPTURE);
    expect("stall named", strcmp(hp_result_name(HP_NO_CAPTURE), hp_result_name(HP_CAL_FAILED)) != 0, 1);

    /* bad arguments touch nothing */
    port = port_of(&fake);
    expect("ratio 17", hp_start(&port, 17), HP_BAD_RATIO);
    expect("ratio 7", hp_set_ratio(&port, 7), HP_BAD_RATIO);
    expect("FINE 512", hp_start_preset(&port, 16, 3, 512), HP_BAD_RATIO);
    expect("bad arguments accesses", fake.accesses, 0);

    /* preset capture */
    port = port_of(&fake);
    expect("preset result", hp_start_preset(&port, 16, 3, 300), HP_OK);
    expect("preset CTRL", fake.writes[3][1], HP_CTRL_EN | HP_CTRL_PRESET);
    expect("preset FINE", fake.writes[2][1], 300);

    /* detector codes, in range and at either rail */
    {
        struct hp_trim trim;

        port = port_of(&fake);
        fake.trim = 0x2e13u;
        expect("trim in range", hp_read_trim(&port, &trim), HP_OK);
        expect("trim EARLY code", trim.early, 19);
        expect("trim POL code", trim.pol, 46);
        expect("trim no rails", trim.early_rail || trim.pol_rail, 0);
        fake.trim = 0x7f40u;
        expect("trim at rails", hp_read_trim(&port, &trim), HP_TRIM_RAIL);
        expect("trim rail codes", (long)(trim.early * 100 + trim.pol), 63);
        expect("trim both rails", trim.early_rail && trim.pol_rail, 1);
        fake.trim = 0x017fu;
        expect("trim EARLY rail only", hp_read_trim(&port, &trim), HP_TRIM_RAIL);
        expect("trim EARLY rail flags", trim.early_rail && !trim.pol_rail && trim.pol == 1, 1);
        expect("trim read once", fake.write_count, 0);
        fake.silent = 1;
        expect("trim silent", hp_read_trim(&port, &trim), HP_NO_ANSWER);
        expect("trim rail named", strcmp(hp_result_name(HP_TRIM_RAIL), "unknown") != 0, 1);
    }

    printf("%d passed, %d failed\n", passed, failed);
    return failed != 0;
}
