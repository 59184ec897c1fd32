pub mod bench;
pub mod catalogue;
pub mod characterise;
pub mod logic;
pub mod measure;
