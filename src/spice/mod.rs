pub mod cache;
pub mod deck;
pub mod ffi;
pub mod pool;
pub mod worker;
