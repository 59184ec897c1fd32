pub mod fit;
pub mod pair;
pub mod rungs;
pub mod sweep;
pub mod table;
pub mod threshold;
