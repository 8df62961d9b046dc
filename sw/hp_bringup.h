/* ---------------------------------------------------------------------------
 * hp_bringup.h  bring-up of holdphase over its register port
 * ------------------------------------------------------------------------- */
#ifndef HP_BRINGUP_H
#define HP_BRINGUP_H

/* registers */
#define HP_REG_CTRL     0u
#define HP_REG_RATIO    1u
#define HP_REG_BAND     2u
#define HP_REG_FINE     3u
#define HP_REG_TRACK    4u
#define HP_REG_STATUS   5u
#define HP_REG_COUNT    6u
#define HP_REG_ID       7u
#define HP_REG_TRIM     8u

/* CTRL bits */
#define HP_CTRL_EN      0x0001u
#define HP_CTRL_RESTART 0x0002u
#define HP_CTRL_PRESET  0x0004u
#define HP_CTRL_MANUAL  0x0008u

/* STATUS fields */
#define HP_STATUS_LOCKED      0x0010u
#define HP_STATUS_LOST        0x0020u
#define HP_STATUS_FAIL_SHIFT  6u
#define HP_STATUS_FAIL_MASK   0x7u
#define HP_STATUS_REFUSED     0x0200u
#define HP_STATUS_STALLED     0x0400u

/* TRIM fields: EARLY's code in bits 5:0, POL's in bits 13:8 */
#define HP_TRIM_CODE_MASK     0x3fu
#define HP_TRIM_EARLY_RAIL    0x0040u
#define HP_TRIM_POL_SHIFT     8u
#define HP_TRIM_POL_RAIL      0x4000u

/* The port answers a read or write with 0, or nonzero when its handshake
   was not answered within the port's own bound. */
struct hp_port {
    int  (*write)(void *context, unsigned address, unsigned value);
    int  (*read)(void *context, unsigned address, unsigned *value);
    void (*wait)(void *context, unsigned long nanoseconds);
    void *context;
};

enum hp_result {
    HP_OK = 0,
    HP_NO_ANSWER,       /* the port stopped answering: no reference */
    HP_CAL_FAILED,      /* STATUS reports a fail code */
    HP_NO_LOCK,         /* no lock flag within the bound */
    HP_BAD_RATIO,
    HP_NO_CAPTURE,      /* STATUS reports a stall: POL never showed the ring moving */
    HP_TRIM_RAIL        /* a detector's offset code ended at 0 or 63 */
};

/* Detector offset codes found by the last calibration */
struct hp_trim {
    unsigned early;
    unsigned pol;
    int      early_rail;
    int      pol_rail;
};

/* bounds of the waits, in nanoseconds */
#define HP_POLL_NS       1000ul
#define HP_LOCK_LIMIT_NS 200000ul
#define HP_DROP_LIMIT_NS 4000ul

int hp_start(const struct hp_port *port, unsigned ratio);
int hp_set_ratio(const struct hp_port *port, unsigned ratio);
int hp_start_preset(const struct hp_port *port, unsigned ratio, unsigned band, unsigned fine);
int hp_check(const struct hp_port *port);
int hp_read_trim(const struct hp_port *port, struct hp_trim *trim);
int hp_bringup(const struct hp_port *port);
const char *hp_result_name(int result);

#endif
