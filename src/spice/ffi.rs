// ---------------------------------------------------------------------------
// spice/ffi.rs : libngspice 45 shared API declarations
// ---------------------------------------------------------------------------

use std::os::raw::{c_char, c_int, c_short, c_void};

// ---- callbacks ------------------------------------------------------------

pub type SendChar = unsafe extern "C" fn(text: *mut c_char, id: c_int, user: *mut c_void) -> c_int;

pub type SendStat = unsafe extern "C" fn(status: *mut c_char, id: c_int, user: *mut c_void) -> c_int;

pub type ControlledExit = unsafe extern "C" fn(
    status: c_int,
    immediate: bool,
    quit: bool,
    id: c_int,
    user: *mut c_void,
) -> c_int;

pub type BgThreadRunning = unsafe extern "C" fn(running: bool, id: c_int, user: *mut c_void) -> c_int;

// Data callbacks are registered as null, so their argument structs stay opaque.
pub type SendData = unsafe extern "C" fn(values: *mut c_void, count: c_int, id: c_int, user: *mut c_void) -> c_int;

pub type SendInitData = unsafe extern "C" fn(info: *mut c_void, id: c_int, user: *mut c_void) -> c_int;

// ---- vector info ----------------------------------------------------------

#[repr(C)]
pub struct NgComplex {
    pub real: f64,
    pub imag: f64,
}

#[repr(C)]
pub struct VectorInfo {
    pub name:      *mut c_char,
    pub kind:      c_int,
    pub flags:     c_short,
    pub real_data: *mut f64,
    pub comp_data: *mut NgComplex,
    pub length:    c_int,
}

// ---- entry points ---------------------------------------------------------

extern "C" {
    pub fn ngSpice_Init(
        printfcn:  Option<SendChar>,
        statfcn:   Option<SendStat>,
        ngexit:    Option<ControlledExit>,
        sdata:     Option<SendData>,
        sinitdata: Option<SendInitData>,
        bgtrun:    Option<BgThreadRunning>,
        user:      *mut c_void,
    ) -> c_int;

    pub fn ngSpice_Command(command: *mut c_char) -> c_int;

    pub fn ngGet_Vec_Info(name: *mut c_char) -> *mut VectorInfo;

    pub fn ngSpice_CurPlot() -> *mut c_char;
}
