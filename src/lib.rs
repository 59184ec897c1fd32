pub mod error;

pub mod build;
pub mod exclude;
pub mod files;
pub mod matrix;

pub mod cell;
pub mod device;
pub mod flavour;
pub mod kit;
pub mod liberty;
pub mod osc;
pub mod pending;
pub mod report;
pub mod spice;
pub mod verify;

pub use error::{Error, Result};
