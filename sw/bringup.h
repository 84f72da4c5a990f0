/* majclk bring-up: enable the PLL at one N, wait for lock or an error, and report what the
 * register block says (the sequence and its timing are in bringup.c's header comment).
 *
 * The platform provides the register access: read16 and write16 on majclk_ctrl's 16-bit bus
 * (addr 0..7, the map in majclk_regs.h), and optionally wait, which lets at least the given number
 * of reference cycles (50 MHz: 20 ns each) pass. Every wait in this code is a count of polls, never
 * a time: the code ends after a bounded number of bus accesses whatever the hardware does.
 *
 * Plain C (C99); it builds as C++ too (sw/Makefile builds it with g++).
 */
#ifndef MAJCLK_BRINGUP_H
#define MAJCLK_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

typedef uint16_t (*majclk_read16_fn)(void *ctx, uint8_t addr);
typedef void (*majclk_write16_fn)(void *ctx, uint8_t addr, uint16_t value);
typedef void (*majclk_wait_fn)(void *ctx, uint32_t ref_cycles);

typedef struct {
    majclk_read16_fn read16;
    majclk_write16_fn write16;
    majclk_wait_fn wait;     /* may be NULL: each poll is then just its STATUS read (2 cycles) */
    void *ctx;               /* handed back to the three functions */
} majclk_bus;

/* result codes */
enum {
    MAJCLK_OK = 0,           /* LOCKED and locked set; BAND, TRIM, DCOUNT read back */
    MAJCLK_ILLEGAL_N = 1,    /* N outside 12..19: refused (not written, or written and refused) */
    MAJCLK_UNREACHABLE = 2,  /* ERROR with STATUS.unreachable: the target lies beyond the bands */
    MAJCLK_FB_DEAD = 3,      /* ERROR with STATUS.fb_dead: a count of 0 over a window */
    MAJCLK_REF_LOST = 4,     /* the reference watchdog fired; relocked says whether it locked again */
    MAJCLK_TIMEOUT = 5,      /* neither LOCKED nor ERROR within the poll budget */
    MAJCLK_LOCK_LOST = 6,    /* a loss of lock (not the reference); relocked as for REF_LOST */
    MAJCLK_FAULT = 7         /* the hardware did what the map does not allow (ERROR without a
                                cause, an illegal N accepted) */
};

typedef struct {
    uint32_t n;              /* divide ratio, 12..19 */
    uint32_t set_k0;         /* 1: write k0 into K0 before enabling; 0: keep the register's value */
    uint32_t k0;             /* design dcount4 per 4P, four fractional bits (majclk_regs.h) */
    uint32_t poll_wait;      /* reference cycles waited (wait hook) before each STATUS poll */
    uint32_t poll_limit;     /* STATUS polls allowed for one outcome (lock, error, relock) */
    uint32_t write_illegal_n; /* diagnostic: write an illegal N anyway, to show that the hardware
                                refuses it (sets bad_n, stays in IDLE); then disable again */
} majclk_bringup_opts;

typedef struct {
    uint32_t code;           /* MAJCLK_OK ... */
    uint32_t status;         /* the last STATUS read */
    uint32_t flags;          /* every STATUS sticky bit seen set, ORed over the polls */
    uint32_t state;          /* STATUS.state of the last read */
    uint32_t locked;         /* STATUS.locked of the last read */
    uint32_t band;           /* BAND, TRIM, DCOUNT read after the outcome */
    uint32_t trim;
    int32_t dcount;          /* two's complement */
    uint32_t relocked;       /* REF_LOST, LOCK_LOST: 1 when the sequence restarted and locked again */
    uint32_t hw_refused;     /* ILLEGAL_N written on purpose: 1 when STATUS showed bad_n, IDLE, no lock */
    uint32_t polls;          /* STATUS polls used */
    uint32_t bus_writes;     /* register writes made */
} majclk_bringup_result;

/* Defaults for N: K0 left at its reset value; a poll every 64 cycles (62 waited + the 2-cycle read),
 * 64 polls an outcome: 4096 cycles (82 us at 50 MHz), twice the 2000-cycle lock-time limit. */
void majclk_bringup_defaults(majclk_bringup_opts *o, uint32_t n);

/* The bring-up: returns res->code (MAJCLK_OK when locked). */
uint32_t majclk_bringup(const majclk_bus *bus, const majclk_bringup_opts *o, majclk_bringup_result *res);

/* In service, after a bring-up: OK while locked with no loss seen; after a lost reference
 * (STATUS.ref_lost, or locked low with the state still LOCKED: the watchdog) REF_LOST, after
 * waiting for the hardware's restart and relock (relocked 1) or the poll budget (relocked 0);
 * a loss of lock LOCK_LOST in the same way; ERROR its cause. Clears the sticky flags it reports. */
uint32_t majclk_bringup_check(const majclk_bus *bus, const majclk_bringup_opts *o, majclk_bringup_result *res);

const char *majclk_bringup_name(uint32_t code);

/* sizeof of the two structures, for a caller that lays them out itself (ctypes) */
uint32_t majclk_bringup_opts_size(void);
uint32_t majclk_bringup_result_size(void);

#ifdef __cplusplus
}
#endif

#endif
