/* ---------------------------------------------------------------------------
 * hp_bringup.c  bring-up and rate change of holdphase
 * ------------------------------------------------------------------------- */
#include "hp_bringup.h"

/* STATUS read, with the fail code checked */
static int status(const struct hp_port *port, unsigned *value)
{
    if (port->read(port->context, HP_REG_STATUS, value) != 0)
        return HP_NO_ANSWER;
    if (*value & HP_STATUS_STALLED)
        return HP_NO_CAPTURE;
    if ((*value >> HP_STATUS_FAIL_SHIFT) & HP_STATUS_FAIL_MASK)
        return HP_CAL_FAILED;
    if (*value & HP_STATUS_REFUSED)
        return HP_BAD_RATIO;
    return HP_OK;
}

/* Polls STATUS until the lock flag reads as wanted or the bound runs out */
static int wait_flag(const struct hp_port *port, int wanted, unsigned long limit)
{
    unsigned long waited = 0;
    unsigned value;
    int result;

    for (;;) {
        result = status(port, &value);
        if (result != HP_OK)
            return result;
        if (((value & HP_STATUS_LOCKED) != 0) == (wanted != 0))
            return HP_OK;
        if (waited >= limit)
            return HP_NO_LOCK;
        port->wait(port->context, HP_POLL_NS);
        waited += HP_POLL_NS;
    }
}

int hp_start(const struct hp_port *port, unsigned ratio)
{
    unsigned id;

    if (ratio < 8 || ratio > 16)
        return HP_BAD_RATIO;
    if (port->read(port->context, HP_REG_ID, &id) != 0)
        return HP_NO_ANSWER;
    if (port->write(port->context, HP_REG_RATIO, ratio) != 0)
        return HP_NO_ANSWER;
    if (port->write(port->context, HP_REG_CTRL, HP_CTRL_EN) != 0)
        return HP_NO_ANSWER;
    return wait_flag(port, 1, HP_LOCK_LIMIT_NS);
}

/* A RATIO write clears PRESET and runs both searches again, keeping the
   detector codes. The old lock flag must drop first, so that a stale flag is
   not taken for the new lock. */
int hp_set_ratio(const struct hp_port *port, unsigned ratio)
{
    int result;

    if (ratio < 8 || ratio > 16)
        return HP_BAD_RATIO;
    if (port->write(port->context, HP_REG_RATIO, ratio) != 0)
        return HP_NO_ANSWER;
    result = wait_flag(port, 0, HP_DROP_LIMIT_NS);
    if (result != HP_OK)
        return result;
    return wait_flag(port, 1, HP_LOCK_LIMIT_NS);
}

/* Capture straight from known codes, skipping the bias wait and searches.
   The detector calibration still runs first when EN rises. */
int hp_start_preset(const struct hp_port *port, unsigned ratio, unsigned band, unsigned fine)
{
    if (ratio < 8 || ratio > 16 || band > 31 || fine > 511)
        return HP_BAD_RATIO;
    if (port->write(port->context, HP_REG_RATIO, ratio) != 0
        || port->write(port->context, HP_REG_BAND, band) != 0
        || port->write(port->context, HP_REG_FINE, fine) != 0
        || port->write(port->context, HP_REG_CTRL, HP_CTRL_EN | HP_CTRL_PRESET) != 0)
        return HP_NO_ANSWER;
    return wait_flag(port, 1, HP_LOCK_LIMIT_NS);
}

/* One look at a running loop */
int hp_check(const struct hp_port *port)
{
    unsigned value;
    int result = status(port, &value);

    if (result != HP_OK)
        return result;
    return (value & HP_STATUS_LOCKED) ? HP_OK : HP_NO_LOCK;
}

/* A code at a rail means the offset may lie beyond the trim's range, so the
   loop can lock with a static phase error. The codes are filled in either
   way. */
int hp_read_trim(const struct hp_port *port, struct hp_trim *trim)
{
    unsigned value;

    if (port->read(port->context, HP_REG_TRIM, &value) != 0)
        return HP_NO_ANSWER;
    trim->early      = value & HP_TRIM_CODE_MASK;
    trim->pol        = (value >> HP_TRIM_POL_SHIFT) & HP_TRIM_CODE_MASK;
    trim->early_rail = (value & HP_TRIM_EARLY_RAIL) != 0;
    trim->pol_rail   = (value & HP_TRIM_POL_RAIL) != 0;
    return (trim->early_rail || trim->pol_rail) ? HP_TRIM_RAIL : HP_OK;
}

/* 800 MHz, then 400 MHz, then 800 MHz again */
int hp_bringup(const struct hp_port *port)
{
    int result = hp_start(port, 16);

    if (result == HP_OK)
        result = hp_set_ratio(port, 8);
    if (result == HP_OK)
        result = hp_set_ratio(port, 16);
    return result;
}

const char *hp_result_name(int result)
{
    switch (result) {
    case HP_OK:         return "ok";
    case HP_NO_ANSWER:  return "no answer from the register port (reference absent)";
    case HP_CAL_FAILED: return "calibration failed";
    case HP_NO_LOCK:    return "no lock within the bound";
    case HP_BAD_RATIO:  return "ratio or code out of range";
    case HP_NO_CAPTURE: return "injection never started (POL did not follow the ring)";
    case HP_TRIM_RAIL:  return "a detector's offset code ended at a rail";
    default:            return "unknown";
    }
}
