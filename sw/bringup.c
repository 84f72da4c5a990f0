/* majclk bring-up code: the register sequence that enables the PLL at one N and reports the outcome.
 *
 * Sequence (majclk_bringup):
 *   1. Check N (12..19) before writing it. An illegal N is refused here with MAJCLK_ILLEGAL_N and no
 *      bus access at all. With opts.write_illegal_n the code writes it anyway, to show what the
 *      hardware does with it: majclk_ctrl refuses it (STATUS.bad_n set, state stays IDLE, no lock
 *      claimed); the code then disables again and reports ILLEGAL_N with hw_refused = 1.
 *   2. CTRL = en 0, n N: back to IDLE at once (analog controls to their idle values).
 *   3. STATUS = every sticky bit: write 1 clears lol_sticky, unreachable, ref_lost, bad_n, fb_dead,
 *      cal_done.
 *   4. K0 = opts.k0 when opts.set_k0 (else the register keeps its value, the reset K0).
 *   5. CTRL = en 1, n N: the sequence starts.
 *   6. Poll STATUS (opts.poll_wait cycles through the wait hook, then the read) at most
 *      opts.poll_limit times, until LOCKED with locked set (OK) or ERROR (UNREACHABLE or FB_DEAD,
 *      from the sticky bits). A lost reference on the way (STATUS.ref_lost, or locked low while the
 *      state still reads LOCKED: the watchdog cleared it) or a loss of lock (lol_sticky) gives the
 *      hardware one more poll budget to restart and lock again: REF_LOST / LOCK_LOST with relocked
 *      1, or 0 when the budget runs out. No outcome within the budget: TIMEOUT.
 *   7. Read BAND, TRIM and DCOUNT (whatever the outcome: they say where an error stopped).
 *
 * Timing, in reference cycles of 20 ns (docs/calibration.md, "Sequence"): START waits for the bias's
 * rdy (100 in the model, 2 us), then 32, then SETTLE (reset 100): at most 150 + SETTLE; SEARCH 4 x 84 =
 * 336 (a DR-7 retreat adds 16 and a second search); NEAREST 168; GAIN 552; REACH 2; TRIM at most 34;
 * RELEASE 18; ACQUIRE at least two 64-cycle lock windows, 128, plus the pull-in. About 1760 cycles
 * (35 us) in all against the 2000-cycle (40 us) lock-time limit. A bus write costs one cycle, a read
 * two (rdata comes the cycle after the address). The default budget, 64 polls of 62 + 2 cycles =
 * 4096 cycles an outcome, is twice the limit; a lost reference restarts the whole sequence, so it
 * gets the same budget again.
 */
#include "bringup.h"

#include "majclk_regs.h"

#define STICKY_MASK MAJCLK_STATUS_W1C_MASK
#define LOSS_MASK (MAJCLK_STATUS_REF_LOST_MASK | MAJCLK_STATUS_LOL_STICKY_MASK)

static int legal_n(uint32_t n)
{
    return n >= (uint32_t)MAJCLK_N_MIN && n <= (uint32_t)MAJCLK_N_MAX;
}

static uint16_t ctrl_value(uint32_t en, uint32_t n)
{
    return (uint16_t)(((en << MAJCLK_CTRL_EN_LSB) & MAJCLK_CTRL_EN_MASK)
                      | ((n << MAJCLK_CTRL_N_LSB) & MAJCLK_CTRL_N_MASK));
}

static void wr(const majclk_bus *b, majclk_bringup_result *r, uint8_t addr, uint16_t v)
{
    b->write16(b->ctx, addr, v);
    r->bus_writes++;
}

/* one STATUS poll: the read, and the result's status, state, locked and flags from it */
static uint16_t read_status(const majclk_bus *b, majclk_bringup_result *r)
{
    uint16_t s = b->read16(b->ctx, MAJCLK_STATUS_ADDR);
    r->status = s;
    r->state = (s & MAJCLK_STATUS_STATE_MASK) >> MAJCLK_STATUS_STATE_LSB;
    r->locked = (s & MAJCLK_STATUS_LOCKED_MASK) ? 1u : 0u;
    r->flags |= s & STICKY_MASK;
    r->polls++;
    return s;
}

static void read_back(const majclk_bus *b, majclk_bringup_result *r)
{
    r->band = (b->read16(b->ctx, MAJCLK_BAND_ADDR) & MAJCLK_BAND_BAND_MASK) >> MAJCLK_BAND_BAND_LSB;
    r->trim = (b->read16(b->ctx, MAJCLK_TRIM_ADDR) & MAJCLK_TRIM_TRIM_MASK) >> MAJCLK_TRIM_TRIM_LSB;
    r->dcount = (int16_t)b->read16(b->ctx, MAJCLK_DCOUNT_ADDR);
}

/* a loss seen in this STATUS value: the watchdog (ref_lost, or locked low in LOCKED) or lol */
static uint32_t loss_of(uint16_t s, uint32_t state, uint32_t locked)
{
    if (s & MAJCLK_STATUS_REF_LOST_MASK)
        return MAJCLK_REF_LOST;
    if (state == MAJCLK_STATE_LOCKED && !locked)
        return MAJCLK_REF_LOST;   /* locked cleared asynchronously; ref_lost follows on the restart */
    if (s & MAJCLK_STATUS_LOL_STICKY_MASK)
        return MAJCLK_LOCK_LOST;
    return MAJCLK_OK;
}

/* Polls until LOCKED, ERROR or bad_n, within the budget (one more budget after a loss). `loss` is a
 * loss already seen (MAJCLK_OK: none). Returns the code. */
static uint32_t wait_outcome(const majclk_bus *b, const majclk_bringup_opts *o, majclk_bringup_result *r,
                             uint32_t loss)
{
    uint32_t budget = o->poll_limit, used = 0, renewed = (loss != MAJCLK_OK);
    while (used < budget) {
        uint16_t s;
        uint32_t l;
        if (o->poll_wait && b->wait)
            b->wait(b->ctx, o->poll_wait);
        s = read_status(b, r);
        used++;
        if (s & MAJCLK_STATUS_BAD_N_MASK)
            return MAJCLK_ILLEGAL_N;
        if (r->state == MAJCLK_STATE_ERROR) {
            if (s & MAJCLK_STATUS_UNREACHABLE_MASK)
                return MAJCLK_UNREACHABLE;
            if (s & MAJCLK_STATUS_FB_DEAD_MASK)
                return MAJCLK_FB_DEAD;
            return MAJCLK_FAULT;
        }
        l = loss_of(s, r->state, r->locked);
        if (l == MAJCLK_REF_LOST || (l == MAJCLK_LOCK_LOST && loss == MAJCLK_OK))
            loss = l;
        if (loss != MAJCLK_OK && !renewed) {
            budget = used + o->poll_limit;   /* the restart gets a whole budget of its own */
            renewed = 1;
        }
        if (r->state == MAJCLK_STATE_LOCKED && r->locked) {
            if (loss != MAJCLK_OK) {
                r->relocked = 1;
                return loss;
            }
            return MAJCLK_OK;
        }
    }
    return loss != MAJCLK_OK ? loss : (uint32_t)MAJCLK_TIMEOUT;
}

static void clear(majclk_bringup_result *r)
{
    uint32_t i;
    unsigned char *p = (unsigned char *)r;
    for (i = 0; i < sizeof *r; i++)
        p[i] = 0;
}

/* after REF_LOST or LOCK_LOST: clear the loss flags reported, so that the next check sees new ones */
static void clear_losses(const majclk_bus *b, majclk_bringup_result *r)
{
    if ((r->code == MAJCLK_REF_LOST || r->code == MAJCLK_LOCK_LOST) && (r->flags & LOSS_MASK))
        wr(b, r, MAJCLK_STATUS_ADDR, (uint16_t)(r->flags & LOSS_MASK));
}

void majclk_bringup_defaults(majclk_bringup_opts *o, uint32_t n)
{
    o->n = n;
    o->set_k0 = 0;
    o->k0 = MAJCLK_K0_RESET;
    o->poll_wait = 62;
    o->poll_limit = 64;
    o->write_illegal_n = 0;
}

uint32_t majclk_bringup(const majclk_bus *b, const majclk_bringup_opts *o, majclk_bringup_result *r)
{
    clear(r);
    if (!legal_n(o->n)) {
        uint32_t i;
        r->code = MAJCLK_ILLEGAL_N;
        if (!o->write_illegal_n || o->n > (MAJCLK_CTRL_N_MASK >> MAJCLK_CTRL_N_LSB))
            return r->code;                   /* refused here: nothing written */
        /* shown on the hardware: enable with the illegal N, read what it did, disable again */
        wr(b, r, MAJCLK_CTRL_ADDR, ctrl_value(0, o->n));
        wr(b, r, MAJCLK_STATUS_ADDR, STICKY_MASK);
        wr(b, r, MAJCLK_CTRL_ADDR, ctrl_value(1, o->n));
        for (i = 0; i < 4; i++) {            /* a few polls: bad_n rises on the first cycle */
            if (o->poll_wait && b->wait)
                b->wait(b->ctx, o->poll_wait);
            (void)read_status(b, r);
            if (r->state != MAJCLK_STATE_IDLE || r->locked)
                break;
        }
        r->hw_refused = (r->flags & MAJCLK_STATUS_BAD_N_MASK) && r->state == MAJCLK_STATE_IDLE && !r->locked;
        wr(b, r, MAJCLK_CTRL_ADDR, ctrl_value(0, o->n));
        read_back(b, r);
        if (!r->hw_refused)
            r->code = MAJCLK_FAULT;           /* the hardware took an N it must refuse */
        return r->code;
    }
    wr(b, r, MAJCLK_CTRL_ADDR, ctrl_value(0, o->n));
    wr(b, r, MAJCLK_STATUS_ADDR, STICKY_MASK);
    if (o->set_k0)
        wr(b, r, MAJCLK_K0_ADDR, (uint16_t)o->k0);
    wr(b, r, MAJCLK_CTRL_ADDR, ctrl_value(1, o->n));
    r->code = wait_outcome(b, o, r, MAJCLK_OK);
    read_back(b, r);
    clear_losses(b, r);
    return r->code;
}

uint32_t majclk_bringup_check(const majclk_bus *b, const majclk_bringup_opts *o, majclk_bringup_result *r)
{
    uint16_t s;
    uint32_t loss;
    clear(r);
    s = read_status(b, r);
    loss = loss_of(s, r->state, r->locked);
    if (r->state == MAJCLK_STATE_LOCKED && r->locked) {
        r->code = loss;                       /* OK, or a loss already recovered from */
        r->relocked = (loss != MAJCLK_OK);
    } else {
        if (loss == MAJCLK_OK && r->state != MAJCLK_STATE_ERROR && r->state != MAJCLK_STATE_IDLE)
            loss = MAJCLK_LOCK_LOST;          /* not locked, calibrating again, no flag yet */
        r->code = wait_outcome(b, o, r, loss);
    }
    read_back(b, r);
    clear_losses(b, r);
    return r->code;
}

const char *majclk_bringup_name(uint32_t code)
{
    switch (code) {
    case MAJCLK_OK: return "OK";
    case MAJCLK_ILLEGAL_N: return "ILLEGAL_N";
    case MAJCLK_UNREACHABLE: return "UNREACHABLE";
    case MAJCLK_FB_DEAD: return "FB_DEAD";
    case MAJCLK_REF_LOST: return "REF_LOST";
    case MAJCLK_TIMEOUT: return "TIMEOUT";
    case MAJCLK_LOCK_LOST: return "LOCK_LOST";
    case MAJCLK_FAULT: return "FAULT";
    default: return "?";
    }
}

uint32_t majclk_bringup_opts_size(void) { return (uint32_t)sizeof(majclk_bringup_opts); }
uint32_t majclk_bringup_result_size(void) { return (uint32_t)sizeof(majclk_bringup_result); }
